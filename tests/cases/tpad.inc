* Matched 50 ohm T attenuator with voltage ratio k (k = 2 is 6.02 dB)
.subckt tpad a b k=2
rseries_a a mid {50*(k-1)/(k+1)}
rshunt mid 0 {2*50*k/(k*k-1)}
rseries_b mid b {50*(k-1)/(k+1)}
.ends
