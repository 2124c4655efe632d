* Control bus retimer

* Latch transparent while ck is high
* One-fin clocked inverters, since the data has most of a period to settle. The keeper
* listens to its own one-fin inverter, so a slow bus does not write the old value back as
* the latch closes. The two-fin output inverter drives the bus wire and a line input.
.subckt retime_latch d q ck ck_b vddl vss
N1 input_p d vddl vddl pmos_rvt l=20n nfin=1
N2 store ck_b input_p vddl pmos_rvt l=20n nfin=1
N3 store ck input_n vss nmos_rvt l=20n nfin=1
N4 input_n d vss vss nmos_rvt l=20n nfin=1
N5 kept store vddl vddl pmos_rvt l=20n nfin=1
N6 kept store vss vss nmos_rvt l=20n nfin=1
N7 hold_p kept vddl vddl pmos_rvt l=20n nfin=1
N8 store ck hold_p vddl pmos_rvt l=20n nfin=1
N9 store ck_b hold_n vss nmos_rvt l=20n nfin=1
N10 hold_n kept vss vss nmos_rvt l=20n nfin=1
N11 q store vddl vddl pmos_rvt l=20n nfin=2
N12 q store vss vss nmos_rvt l=20n nfin=2
C1 store vss {0.15f*wire*cscale}
C2 kept vss {0.15f*wire*cscale}
.ends retime_latch

.subckt bus_retime ref
+ sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 sel_in13 sel_in14 sel_in15 sel_in16 sel_in17 sel_in18 sel_in19 sel_in20 sel_in21 sel_in22 sel_in23 sel_in24 sel_in25 sel_in26 sel_in27 sel_in28 sel_in29 sel_in30 sel_in31
+ fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 fine_in6 fine_in7 fine_in8 fine_in9 fine_in10 fine_in11 fine_in12 fine_in13 fine_in14 fine_in15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 fine_th7 fine_th8 fine_th9 fine_th10 fine_th11 fine_th12 fine_th13 fine_th14 fine_th15
+ vddl vss

* Clock from ref
* A two-fin first stage keeps the load on ref near that of one NAND input. The later
* stages drive 80 latches, about 160 fins on each phase.
N1 ref_b ref vddl vddl pmos_rvt l=20n nfin=2
N2 ref_b ref vss vss nmos_rvt l=20n nfin=2
N3 ck ref_b vddl vddl pmos_rvt l=20n nfin=8
N4 ck ref_b vss vss nmos_rvt l=20n nfin=8
N5 ck_b ck vddl vddl pmos_rvt l=20n nfin=8
N6 ck_b ck vss vss nmos_rvt l=20n nfin=8
C1 ref_b vss {0.15f*wire*cscale}

* Clock wires
* ck and ck_b run the length of the bus, so each carries the wire of a net between blocks.
C2 ck vss {1f*wire*cscale}
C3 ck_b vss {1f*wire*cscale}

* Release sel while ref is high
* A move that comes while ref is low leaves as ref rises. The controller's moves come 75 to
* 125 ps after ref falls, clear of the next fall, where the latch closes.
Xsel0 sel_in0 sel0 ck ck_b vddl vss retime_latch
Xsel1 sel_in1 sel1 ck ck_b vddl vss retime_latch
Xsel2 sel_in2 sel2 ck ck_b vddl vss retime_latch
Xsel3 sel_in3 sel3 ck ck_b vddl vss retime_latch
Xsel4 sel_in4 sel4 ck ck_b vddl vss retime_latch
Xsel5 sel_in5 sel5 ck ck_b vddl vss retime_latch
Xsel6 sel_in6 sel6 ck ck_b vddl vss retime_latch
Xsel7 sel_in7 sel7 ck ck_b vddl vss retime_latch
Xsel8 sel_in8 sel8 ck ck_b vddl vss retime_latch
Xsel9 sel_in9 sel9 ck ck_b vddl vss retime_latch
Xsel10 sel_in10 sel10 ck ck_b vddl vss retime_latch
Xsel11 sel_in11 sel11 ck ck_b vddl vss retime_latch
Xsel12 sel_in12 sel12 ck ck_b vddl vss retime_latch
Xsel13 sel_in13 sel13 ck ck_b vddl vss retime_latch
Xsel14 sel_in14 sel14 ck ck_b vddl vss retime_latch
Xsel15 sel_in15 sel15 ck ck_b vddl vss retime_latch
Xsel16 sel_in16 sel16 ck ck_b vddl vss retime_latch
Xsel17 sel_in17 sel17 ck ck_b vddl vss retime_latch
Xsel18 sel_in18 sel18 ck ck_b vddl vss retime_latch
Xsel19 sel_in19 sel19 ck ck_b vddl vss retime_latch
Xsel20 sel_in20 sel20 ck ck_b vddl vss retime_latch
Xsel21 sel_in21 sel21 ck ck_b vddl vss retime_latch
Xsel22 sel_in22 sel22 ck ck_b vddl vss retime_latch
Xsel23 sel_in23 sel23 ck ck_b vddl vss retime_latch
Xsel24 sel_in24 sel24 ck ck_b vddl vss retime_latch
Xsel25 sel_in25 sel25 ck ck_b vddl vss retime_latch
Xsel26 sel_in26 sel26 ck ck_b vddl vss retime_latch
Xsel27 sel_in27 sel27 ck ck_b vddl vss retime_latch
Xsel28 sel_in28 sel28 ck ck_b vddl vss retime_latch
Xsel29 sel_in29 sel29 ck ck_b vddl vss retime_latch
Xsel30 sel_in30 sel30 ck ck_b vddl vss retime_latch
Xsel31 sel_in31 sel31 ck ck_b vddl vss retime_latch

* Release the fine code one period after sel
* The fine line takes its code on the rising edge leaving the coarse line, which is up to one
* period after the exit element has taken sel, so the fine code passes two more latches.
Xfine_take0 fine_in0 fine_take0 ck ck_b vddl vss retime_latch
Xfine_hold0 fine_take0 fine_hold0 ck_b ck vddl vss retime_latch
Xfine_out0 fine_hold0 fine_th0 ck ck_b vddl vss retime_latch
Xfine_take1 fine_in1 fine_take1 ck ck_b vddl vss retime_latch
Xfine_hold1 fine_take1 fine_hold1 ck_b ck vddl vss retime_latch
Xfine_out1 fine_hold1 fine_th1 ck ck_b vddl vss retime_latch
Xfine_take2 fine_in2 fine_take2 ck ck_b vddl vss retime_latch
Xfine_hold2 fine_take2 fine_hold2 ck_b ck vddl vss retime_latch
Xfine_out2 fine_hold2 fine_th2 ck ck_b vddl vss retime_latch
Xfine_take3 fine_in3 fine_take3 ck ck_b vddl vss retime_latch
Xfine_hold3 fine_take3 fine_hold3 ck_b ck vddl vss retime_latch
Xfine_out3 fine_hold3 fine_th3 ck ck_b vddl vss retime_latch
Xfine_take4 fine_in4 fine_take4 ck ck_b vddl vss retime_latch
Xfine_hold4 fine_take4 fine_hold4 ck_b ck vddl vss retime_latch
Xfine_out4 fine_hold4 fine_th4 ck ck_b vddl vss retime_latch
Xfine_take5 fine_in5 fine_take5 ck ck_b vddl vss retime_latch
Xfine_hold5 fine_take5 fine_hold5 ck_b ck vddl vss retime_latch
Xfine_out5 fine_hold5 fine_th5 ck ck_b vddl vss retime_latch
Xfine_take6 fine_in6 fine_take6 ck ck_b vddl vss retime_latch
Xfine_hold6 fine_take6 fine_hold6 ck_b ck vddl vss retime_latch
Xfine_out6 fine_hold6 fine_th6 ck ck_b vddl vss retime_latch
Xfine_take7 fine_in7 fine_take7 ck ck_b vddl vss retime_latch
Xfine_hold7 fine_take7 fine_hold7 ck_b ck vddl vss retime_latch
Xfine_out7 fine_hold7 fine_th7 ck ck_b vddl vss retime_latch
Xfine_take8 fine_in8 fine_take8 ck ck_b vddl vss retime_latch
Xfine_hold8 fine_take8 fine_hold8 ck_b ck vddl vss retime_latch
Xfine_out8 fine_hold8 fine_th8 ck ck_b vddl vss retime_latch
Xfine_take9 fine_in9 fine_take9 ck ck_b vddl vss retime_latch
Xfine_hold9 fine_take9 fine_hold9 ck_b ck vddl vss retime_latch
Xfine_out9 fine_hold9 fine_th9 ck ck_b vddl vss retime_latch
Xfine_take10 fine_in10 fine_take10 ck ck_b vddl vss retime_latch
Xfine_hold10 fine_take10 fine_hold10 ck_b ck vddl vss retime_latch
Xfine_out10 fine_hold10 fine_th10 ck ck_b vddl vss retime_latch
Xfine_take11 fine_in11 fine_take11 ck ck_b vddl vss retime_latch
Xfine_hold11 fine_take11 fine_hold11 ck_b ck vddl vss retime_latch
Xfine_out11 fine_hold11 fine_th11 ck ck_b vddl vss retime_latch
Xfine_take12 fine_in12 fine_take12 ck ck_b vddl vss retime_latch
Xfine_hold12 fine_take12 fine_hold12 ck_b ck vddl vss retime_latch
Xfine_out12 fine_hold12 fine_th12 ck ck_b vddl vss retime_latch
Xfine_take13 fine_in13 fine_take13 ck ck_b vddl vss retime_latch
Xfine_hold13 fine_take13 fine_hold13 ck_b ck vddl vss retime_latch
Xfine_out13 fine_hold13 fine_th13 ck ck_b vddl vss retime_latch
Xfine_take14 fine_in14 fine_take14 ck ck_b vddl vss retime_latch
Xfine_hold14 fine_take14 fine_hold14 ck_b ck vddl vss retime_latch
Xfine_out14 fine_hold14 fine_th14 ck ck_b vddl vss retime_latch
Xfine_take15 fine_in15 fine_take15 ck ck_b vddl vss retime_latch
Xfine_hold15 fine_take15 fine_hold15 ck_b ck vddl vss retime_latch
Xfine_out15 fine_hold15 fine_th15 ck ck_b vddl vss retime_latch

* Add local wire loads
Cfine_take0 fine_take0 vss {0.15f*wire*cscale}
Cfine_hold0 fine_hold0 vss {0.15f*wire*cscale}
Cfine_take1 fine_take1 vss {0.15f*wire*cscale}
Cfine_hold1 fine_hold1 vss {0.15f*wire*cscale}
Cfine_take2 fine_take2 vss {0.15f*wire*cscale}
Cfine_hold2 fine_hold2 vss {0.15f*wire*cscale}
Cfine_take3 fine_take3 vss {0.15f*wire*cscale}
Cfine_hold3 fine_hold3 vss {0.15f*wire*cscale}
Cfine_take4 fine_take4 vss {0.15f*wire*cscale}
Cfine_hold4 fine_hold4 vss {0.15f*wire*cscale}
Cfine_take5 fine_take5 vss {0.15f*wire*cscale}
Cfine_hold5 fine_hold5 vss {0.15f*wire*cscale}
Cfine_take6 fine_take6 vss {0.15f*wire*cscale}
Cfine_hold6 fine_hold6 vss {0.15f*wire*cscale}
Cfine_take7 fine_take7 vss {0.15f*wire*cscale}
Cfine_hold7 fine_hold7 vss {0.15f*wire*cscale}
Cfine_take8 fine_take8 vss {0.15f*wire*cscale}
Cfine_hold8 fine_hold8 vss {0.15f*wire*cscale}
Cfine_take9 fine_take9 vss {0.15f*wire*cscale}
Cfine_hold9 fine_hold9 vss {0.15f*wire*cscale}
Cfine_take10 fine_take10 vss {0.15f*wire*cscale}
Cfine_hold10 fine_hold10 vss {0.15f*wire*cscale}
Cfine_take11 fine_take11 vss {0.15f*wire*cscale}
Cfine_hold11 fine_hold11 vss {0.15f*wire*cscale}
Cfine_take12 fine_take12 vss {0.15f*wire*cscale}
Cfine_hold12 fine_hold12 vss {0.15f*wire*cscale}
Cfine_take13 fine_take13 vss {0.15f*wire*cscale}
Cfine_hold13 fine_hold13 vss {0.15f*wire*cscale}
Cfine_take14 fine_take14 vss {0.15f*wire*cscale}
Cfine_hold14 fine_hold14 vss {0.15f*wire*cscale}
Cfine_take15 fine_take15 vss {0.15f*wire*cscale}
Cfine_hold15 fine_hold15 vss {0.15f*wire*cscale}

.ends bus_retime
