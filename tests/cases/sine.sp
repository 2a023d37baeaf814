sine of 1 V peak at 2.4 GHz into 50 ohm
vsource src 0 sin(0 1 2.4g)
rload src 0 50
.control
tran 2p 10n 0 2p
write sine.raw v(src) i(vsource)
.endc
.end
