leidelaylock block run, fine line over trim

.include ${header}
.include ${netlist}
${levels}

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

* Fine code and trim held by the bench
* Each trim holds fine 0 for two cycles and then fine 8 for two.
${codes}

* Coarse line head at code 2
* Elements 0 to 3 as coarse_line builds them. Element 2 turns the edge back and element 3,
* beyond the exit, parks its return output high.
Xstep0 ref ret1 0 vddl fwd0 cout qb0 vddl 0 nand_step
Ndummy0 0 fwd0 0 0 nmos_rvt l=20n nfin=2
Cfwd0 fwd0 0 {0.15f*wire*cscale}
Cqb0 qb0 0 {0.15f*wire*cscale}
Xstep1 fwd0 ret2 0 qb0 fwd1 ret1 qb1 vddl 0 nand_step
Ndummy1 0 fwd1 0 0 nmos_rvt l=20n nfin=2
Cfwd1 fwd1 0 {0.15f*wire*cscale}
Cret1 ret1 0 {0.15f*wire*cscale}
Cqb1 qb1 0 {0.15f*wire*cscale}
Xstep2 fwd1 ret3 vddl qb1 fwd2 ret2 qb2 vddl 0 nand_step
Ndummy2 0 fwd2 0 0 nmos_rvt l=20n nfin=2
Cfwd2 fwd2 0 {0.15f*wire*cscale}
Cret2 ret2 0 {0.15f*wire*cscale}
Cqb2 qb2 0 {0.15f*wire*cscale}
Xstep3 fwd2 vddl vddl qb2 fwd3 ret3 qb3 vddl 0 nand_step
Ndummy3 0 fwd3 0 0 nmos_rvt l=20n nfin=2
Cfwd3 fwd3 0 {0.15f*wire*cscale}
Cret3 ret3 0 {0.15f*wire*cscale}
Cqb3 qb3 0 {0.15f*wire*cscale}
cw_cout cout 0 {1f*wire*cscale}

* Fine line
xfine cout lout ${fine} ${trim} vddl 0 fine_line
cw_lout lout 0 {1f*wire*cscale}

* Output buffer into the next stage, 8 fF and one INVx4 input
xoutbuf lout dqs_out vddl 0 outbuf
cw_dqs_out dqs_out 0 {1f*wire*cscale}
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Replica and the fan-out of fb
* fb clocks the detector flop (8 n-fins, 3 p-fins) and drives the measure control's start
* inverters (5 and 5).
xreplica lout fb vdd vddl 0 replica
cw_fb fb 0 {1f*wire*cscale}
Nbbpd_fb_n 0 fb 0 0 nmos_rvt l=20n nfin=8
Nbbpd_fb_p vdd fb vdd vdd pmos_rvt l=20n nfin=3
Nmeas_start_n 0 fb 0 0 nmos_rvt l=20n nfin=5
Nmeas_start_p vdd fb vdd vdd pmos_rvt l=20n nfin=5

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
