* Six LO phases in time order, one-sixth duty at the 50% points, 25 ps edges
* Pulses rather than smooth windows of time: their breakpoints make every phase's edges
* fall on the same time steps, which keeps the nominal HR3 clear of the integration's noise.
vlo1p s1p 0 pulse(0 {vdd} {0*tlo/6} 25p 25p {tlo/6-25p} {tlo})
vlo2p s2p 0 pulse(0 {vdd} {1*tlo/6} 25p 25p {tlo/6-25p} {tlo})
vlo3p s3p 0 pulse(0 {vdd} {2*tlo/6} 25p 25p {tlo/6-25p} {tlo})
vlo1n s1n 0 pulse(0 {vdd} {3*tlo/6} 25p 25p {tlo/6-25p} {tlo})
vlo2n s2n 0 pulse(0 {vdd} {4*tlo/6} 25p 25p {tlo/6-25p} {tlo})
vlo3n s3n 0 pulse(0 {vdd} {5*tlo/6} 25p 25p {tlo/6-25p} {tlo})
