leidelaylock fine bench, main line of a mismatch seed

* Draw the device offsets
* The corner header sets a seed of its own, and ngspice keeps the first seed option it reads,
* so the seed goes ahead of the header.
${seed}
.include ${header}
.include ${netlist}
${levels}

* Supplies
vvdd vdd 0 ${vdd}
vvddl vddl 0 ${vdd}

* Pad clock through 100 ohm into the receiver
vck_p ck_p_source 0 pulse(${pad_low} ${pad_high} 0 ${edge} ${edge} ${pad_width} ${period})
vck_n ck_n_source 0 pulse(${pad_high} ${pad_low} 0 ${edge} ${edge} ${pad_width} ${period})
rck_p ck_p_source ck_p 100
rck_n ck_n_source ck_n 100
xrx ck_p ck_n ref vdd 0 rx
cw_ref ref 0 {1f*wire*cscale}

* Coarse line head
* Elements 0 to 4 as coarse_line builds them. sel2 moves the exit from element 2 to element 3,
* and the element beyond the exit parks its return output high.
Xstep0 ref ret1 0 vddl fwd0 cout qb0 vddl 0 nand_step
Ndummy0 0 fwd0 0 0 nmos_rvt l=20n nfin=2
Cfwd0 fwd0 0 {0.15f*wire*cscale}
Cqb0 qb0 0 {0.15f*wire*cscale}
Xstep1 fwd0 ret2 0 qb0 fwd1 ret1 qb1 vddl 0 nand_step
Ndummy1 0 fwd1 0 0 nmos_rvt l=20n nfin=2
Cfwd1 fwd1 0 {0.15f*wire*cscale}
Cret1 ret1 0 {0.15f*wire*cscale}
Cqb1 qb1 0 {0.15f*wire*cscale}
Xstep2 fwd1 ret3 sel2 qb1 fwd2 ret2 qb2 vddl 0 nand_step
Ndummy2 0 fwd2 0 0 nmos_rvt l=20n nfin=2
Cfwd2 fwd2 0 {0.15f*wire*cscale}
Cret2 ret2 0 {0.15f*wire*cscale}
Cqb2 qb2 0 {0.15f*wire*cscale}
Xstep3 fwd2 ret4 vddl qb2 fwd3 ret3 qb3 vddl 0 nand_step
Ndummy3 0 fwd3 0 0 nmos_rvt l=20n nfin=2
Cfwd3 fwd3 0 {0.15f*wire*cscale}
Cret3 ret3 0 {0.15f*wire*cscale}
Cqb3 qb3 0 {0.15f*wire*cscale}
Xstep4 fwd3 vddl vddl qb3 fwd4 ret4 qb4 vddl 0 nand_step
Ndummy4 0 fwd4 0 0 nmos_rvt l=20n nfin=2
Cfwd4 fwd4 0 {0.15f*wire*cscale}
Cret4 ret4 0 {0.15f*wire*cscale}
Cqb4 qb4 0 {0.15f*wire*cscale}
cw_cout cout 0 {1f*wire*cscale}

* Main fine line, eighth unit tied off
xfine cout lout fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 0 trim0 trim1 trim2
+ vddl 0 fine_line
cw_lout lout 0 {1f*wire*cscale}

* Output buffer into the next stage, 8 fF and one INVx4 input
xoutbuf lout dqs_out vddl 0 outbuf
cw_dqs_out dqs_out 0 {1f*wire*cscale}
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Replica and the fan-out of fb
xreplica lout fb vdd 0 replica
cw_fb fb 0 {1f*wire*cscale}
Nbbpd_fb_n 0 fb 0 0 nmos_rvt l=20n nfin=8
Nbbpd_fb_p vdd fb vdd vdd pmos_rvt l=20n nfin=3
Nmeas_start_n 0 fb 0 0 nmos_rvt l=20n nfin=5
Nmeas_start_p vdd fb vdd vdd pmos_rvt l=20n nfin=5

* Codes and trim held by the bench
${codes}
cw_sel2 sel2 0 {1f*wire*cscale}
cw_fine_th0 fine_th0 0 {1f*wire*cscale}
cw_fine_th1 fine_th1 0 {1f*wire*cscale}
cw_fine_th2 fine_th2 0 {1f*wire*cscale}
cw_fine_th3 fine_th3 0 {1f*wire*cscale}
cw_fine_th4 fine_th4 0 {1f*wire*cscale}
cw_fine_th5 fine_th5 0 {1f*wire*cscale}
cw_fine_th6 fine_th6 0 {1f*wire*cscale}
cw_trim0 trim0 0 {1f*wire*cscale}
cw_trim1 trim1 0 {1f*wire*cscale}
cw_trim2 trim2 0 {1f*wire*cscale}

* Start every element's select latch at coarse 2
${ic}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
