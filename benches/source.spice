* 50 ohm source and load; the including deck sets drive_dbm, the available power at 2.4 GHz
bemf emf 0 v = sqrt(0.4*pwr(10, {drive_dbm}/10)) * min(time/20n, 1) * sin(6.283185307*2.4e9*time)
rsource emf rf_in 50
rload rf_out 0 50
