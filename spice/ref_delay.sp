* Detector aperture compensation

* The detector's flop balances when fb crosses mid-rail about 7 ps ahead of the shaped
* reference crossing at tt (4 ps at ff, 10 ps at ss), so the loop would lock with dqs_out
* that much early. This pair of inverters delays the shaped reference by the same amount,
* counted against a bare edge_shaper driven from ref as in the replica bench, so the count
* also takes in the detector's pull-ups, which speed the shaped edge.
.subckt ref_delay in out vdd vss

* Load ref like the edge_shaper input it drives
N1 middle in vdd vdd pmos_rvt l=20n nfin=5
N2 middle in vss vss nmos_rvt l=20n nfin=5

* Drive the edge_shaper input
* The detector times only the rising edge of ref, so this stage is skewed for a fast rise.
* Balanced at four fins each it delayed the shaped edge about 3 ps too long at tt.
N3 out middle vdd vdd pmos_rvt l=20n nfin=7 $ rise speed sets the compensation
N4 out middle vss vss nmos_rvt l=20n nfin=3 $ light gate on middle, so the rise starts sooner

* Local wire load
C1 middle vss {0.15f*wire*cscale}

.ends ref_delay
