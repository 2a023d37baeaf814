igloo-drive output transformer efficiency against the optimum-load formula
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param eta_figure = {igd_k*igd_k*igd_q*igd_q}
.param eta_optimum = {eta_figure/pwr(1 + sqrt(1 + eta_figure), 2)}

* The formula's value reaches the control block as the value of a resistor that nothing else touches.
rformula formula 0 {eta_optimum}

* output network as at the top level, loaded by 50 ohm, with its centre tap on the trap and feed
vsupply vdd 0 {vdd}
xoutput p ct n rf_out 0 igd_output
xcentre ct vdd 0 igd_centre_feed
rload rf_out 0 50

* the same network with its centre tap grounded
xbare bare_p 0 bare_n bare_out 0 igd_output
rload_bare bare_out 0 50

* Each primary is driven differentially by a floating source whose series R, L and C are set to the
* conjugate of the primary's input impedance after a first run finds it. The L and C start as shorts.
vemf emf n dc 0 ac 1
rsource emf s1 1m
lsource s1 s2 1f
csource s2 p 1
vemf_bare emf_bare bare_n dc 0 ac 1
rsource_bare emf_bare t1 1m
lsource_bare t1 t2 1f
csource_bare t2 bare_p 1

.control
let omega = 2*pi*2.4e9
ac lin 1 2.4g 2.4g
let zin = (v(p) - v(n)) / (-i(vemf))
let zin_bare = (v(bare_p) - v(bare_n)) / (-i(vemf_bare))

* conjugate sources
let resistance = real(zin)
let reactance = -imag(zin)
alter rsource = resistance
if reactance > 0
  alter lsource = reactance / omega
else
  alter csource = -1 / (omega * reactance)
end
let resistance = real(zin_bare)
let reactance = -imag(zin_bare)
alter rsource_bare = resistance
if reactance > 0
  alter lsource_bare = reactance / omega
else
  alter csource_bare = -1 / (omega * reactance)
end
ac lin 1 2.4g 2.4g
let zin = ac1.zin

* power into each primary and into each load
let current = -i(vemf)
let current_bare = -i(vemf_bare)
let primary = 0.5 * real((v(p) - v(n)) * conj(current))
let primary_bare = 0.5 * real((v(bare_p) - v(bare_n)) * conj(current_bare))
let delivered = 0.5 * mag(v(rf_out))^2 / 50
let delivered_bare = 0.5 * mag(v(bare_out))^2 / 50
let available = 1 / (8 * real(zin))
let eta_netlist = delivered / primary
let eta_bare = delivered_bare / primary_bare
let err_db = abs(10 * log10(eta_netlist / @rformula[resistance]))
let err_bare_db = abs(10 * log10(eta_bare / @rformula[resistance]))
let trap_shift_db = abs(10 * log10(eta_netlist / eta_bare))
let match_db = 10 * log10(primary / available)
let zin_real_ohm = real(zin)
let zin_imag_ohm = imag(zin)
print eta_netlist
print eta_bare
print err_db
print err_bare_db
print trap_shift_db
print match_db
print zin_real_ohm
print zin_imag_ohm
.endc
.end
