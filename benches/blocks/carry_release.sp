leidelaylock block run, release of the controller's codes after the pad edge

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

* Divider, stop synchronizer and the controller through its bridges
${codes}

* Element 0 of the coarse line as the load on ref, turning the clock back
Xstep0 ref vddl vddl vddl fwd0 cout qb0 vddl 0 nand_step
Ndummy0 0 fwd0 0 0 nmos_rvt l=20n nfin=2
Cfwd0 fwd0 0 {0.15f*wire*cscale}
Cqb0 qb0 0 {0.15f*wire*cscale}
cw_cout cout 0 {1f*wire*cscale}

* Control bus wires
${bus_wires}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
