leidelaylock fine bench, main line at held codes

* Draw the device offsets
* The corner header sets a seed of its own, and ngspice keeps the first seed option it reads,
* so the seed goes ahead of the header.
${seed}
.include ${header}
.include ${netlist}

* Supplies
vvdd vdd 0 ${vdd}
vvddl vddl 0 ${vddl}

* Pad clock through 100 ohm into the receiver
vck_p ck_p_source 0 pulse(${pad_low} ${pad_high} 0 ${edge} ${edge} ${pad_width} ${period})
vck_n ck_n_source 0 pulse(${pad_high} ${pad_low} 0 ${edge} ${edge} ${pad_width} ${period})
rck_p ck_p_source ck_p 100
rck_n ck_n_source ck_n 100
xrx ck_p ck_n ref vdd 0 rx
cw_ref ref 0 {1f*wire*cscale}

* Coarse line head
* Elements 0 to 4 as coarse_line builds them. sel1 and sel2 set the exit at element 1, 2 or 3,
* and the element beyond the exit parks its return output high.
Xstep0 ref ret1 0 vddl fwd0 cout qb0 vddl 0 nand_step
Ndummy0 0 fwd0 0 0 nmos_rvt l=20n nfin=2
Cfwd0 fwd0 0 {0.15f*wire*cscale}
Cqb0 qb0 0 {0.15f*wire*cscale}
Xstep1 fwd0 ret2 sel1 qb0 fwd1 ret1 qb1 vddl 0 nand_step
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

* Main fine line
xfine cout lout fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 fine_th7 fine_th8
+ fine_th9 fine_th10 fine_th11 fine_th12 fine_th13 fine_th14 fine_th15 trim0 trim1 trim2 vddl 0
+ fine_line
cw_lout lout 0 {1f*wire*cscale}

* Output buffer into the next stage, 8 fF and one INVx4 input
xoutbuf lout dqs_out vddl 0 outbuf
cw_dqs_out dqs_out 0 {1f*wire*cscale}
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Replica's edge shaper, with the receiver copy's input gates as its load
* The rest of the replica moves lout by less than 0.001 ps, so it is left out to save run time.
xshaper lout pad_p pad_n pad_tap vdd 0 edge_shaper
cw_pad_p pad_p 0 {0.15f*wire*cscale}
cw_pad_n pad_n 0 {0.15f*wire*cscale}
* tap load of the measure control, as in the replica
Ntap_n 0 pad_tap 0 0 nmos_rvt l=20n nfin=5
Ntap_p vdd pad_tap vdd vdd pmos_rvt l=20n nfin=5
cw_pad_tap pad_tap 0 {1f*wire*cscale}
* rx inputs, ten nfin=2 NMOS and six nfin=4 PMOS gates on each
Nrx_p_n 0 pad_p 0 0 nmos_rvt l=20n nfin=20
Nrx_p_p vdd pad_p vdd vdd pmos_rvt l=20n nfin=24
Nrx_n_n 0 pad_n 0 0 nmos_rvt l=20n nfin=20
Nrx_n_p vdd pad_n vdd vdd pmos_rvt l=20n nfin=24

* Codes and trim held by the bench
${codes}
cw_sel1 sel1 0 {1f*wire*cscale}
cw_sel2 sel2 0 {1f*wire*cscale}
cw_fine_th0 fine_th0 0 {1f*wire*cscale}
cw_fine_th1 fine_th1 0 {1f*wire*cscale}
cw_fine_th2 fine_th2 0 {1f*wire*cscale}
cw_fine_th3 fine_th3 0 {1f*wire*cscale}
cw_fine_th4 fine_th4 0 {1f*wire*cscale}
cw_fine_th5 fine_th5 0 {1f*wire*cscale}
cw_fine_th6 fine_th6 0 {1f*wire*cscale}
cw_fine_th7 fine_th7 0 {1f*wire*cscale}
cw_fine_th8 fine_th8 0 {1f*wire*cscale}
cw_fine_th9 fine_th9 0 {1f*wire*cscale}
cw_fine_th10 fine_th10 0 {1f*wire*cscale}
cw_fine_th11 fine_th11 0 {1f*wire*cscale}
cw_fine_th12 fine_th12 0 {1f*wire*cscale}
cw_fine_th13 fine_th13 0 {1f*wire*cscale}
cw_fine_th14 fine_th14 0 {1f*wire*cscale}
cw_fine_th15 fine_th15 0 {1f*wire*cscale}
cw_trim0 trim0 0 {1f*wire*cscale}
cw_trim1 trim1 0 {1f*wire*cscale}
cw_trim2 trim2 0 {1f*wire*cscale}

* Start every element's select latch at the first row's coarse code
${ic}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
