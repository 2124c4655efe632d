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
X2 ref decision decision_b late late_b vdd vss saff

* Add local wire loads
C1 decision vss {0.15f*wire*cscale}
C2 decision_b vss {0.15f*wire*cscale}
C3 late_b vss {0.15f*wire*cscale}

.ends bbpd
