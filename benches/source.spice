* 50 ohm source and load; each deck drives emf, ramping in over 20 ns
rsource emf rf_in 50
rload rf_out 0 50
