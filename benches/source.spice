* 50 ohm source whose amplitude ramps in over 20 ns, and 50 ohm load
.param emf_peak = {sqrt(0.4*pwr(10, drive_dbm/10))}
bemf emf 0 v = {emf_peak} * min(time/20n, 1) * sin(6.283185307*2.4e9*time)
rsource emf rf_in 50
rload rf_out 0 50
