* Bang-bang phase detector

.subckt bbpd ref_p ref_n fb ref late vdd vss

* Lift the reference common mode
* At vdd/2 the low input device of the flop turns off while the shaped reference swings
* through evaluation, the latch stalls half way, and the SR latch keeps its last decision
* (2 to 4 ps of hysteresis). Near 0.47 V both input devices stay on.
R1 ref_p vdd {2.4k*rscale}
R2 ref_n vdd {2.4k*rscale}

* Sample the shaped reference on fb
* A saff here kept a trace of its last decision in its pair drains and its SR latch, and
* within 0.04 ps of the balance at tt (0.13 ps at ss) it decided late and early on alternate
* cycles. The isolated flop precharges the pair drains and drives its latch through inverters.
X1 fb ref_p ref_n decision decision_b vdd vss saff_isolated

* Retime the decision on ref
X2 ref decision decision_b now now_b vdd vss saff

* Keep the decision of the cycle before
X3 ref now now_b before before_b vdd vss saff

* Report late only for two late cycles in a row
* The controller reads one decision in eight. A flop with any memory left decides late and early
* on alternate cycles inside its window, and an even count of cycles between reads would show
* the same decision at every visit of that code, so the loop would never see four alternating
* decisions. An alternating pair reads as early, so the window code reads like a code below the
* balance whatever the latency.
N1 late_b now vdd vdd pmos_rvt l=20n nfin=2 $ logic gate into the controller's input
N2 late_b before vdd vdd pmos_rvt l=20n nfin=2 $ as N1
N3 late_b now both vss nmos_rvt l=20n nfin=2 $ stacked pair, as the pmos
N4 both before vss vss nmos_rvt l=20n nfin=2 $ as N3
N5 late late_b vdd vdd pmos_rvt l=20n nfin=2 $ drives 1 fF of wire to the controller
N6 late late_b vss vss nmos_rvt l=20n nfin=2 $ as N5

* Balance the retimer's outputs
N7 vss now_b vss vss nmos_rvt l=20n nfin=2 $ as the NAND's n gate on now
N8 vdd now_b vdd vdd pmos_rvt l=20n nfin=2 $ as the NAND's p gate on now

* Add local wire loads
C1 decision vss {0.15f*wire*cscale}
C2 decision_b vss {0.15f*wire*cscale}
C3 now vss {0.15f*wire*cscale}
C4 now_b vss {0.15f*wire*cscale}
C5 before vss {0.15f*wire*cscale}
C6 before_b vss {0.15f*wire*cscale}
C7 late_b vss {0.15f*wire*cscale}
C8 both vss {0.15f*wire*cscale}

.ends bbpd
