leidelaylock fine bench, span calibrator of a mismatch seed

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

* Gates of the coarse line's first element on ref
Nline_n 0 ref 0 0 nmos_rvt l=20n nfin=5
Nline_p vdd ref vdd vdd pmos_rvt l=20n nfin=5

* Span calibrator
xspan cal_arm ref trim0 trim1 trim2 cal_late vdd vddl 0 span_cal
cw_cal_late cal_late 0 {1f*wire*cscale}

* Trim and arm held by the bench
${codes}
cw_cal_arm cal_arm 0 {1f*wire*cscale}
cw_trim0 trim0 0 {1f*wire*cscale}
cw_trim1 trim1 0 {1f*wire*cscale}
cw_trim2 trim2 0 {1f*wire*cscale}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
