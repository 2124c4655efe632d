leidelaylock block run, codes released across a coarse carry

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

* Codes from the bench or the controller path
${codes}

* Coarse and fine line, output buffer
xcoarse ref ${sel} cout vddl 0 coarse_line
xfine cout lout ${fine} ${trim} vddl 0 fine_line
xoutbuf lout dqs_out vddl 0 outbuf
cw_cout cout 0 {1f*wire*cscale}
cw_lout lout 0 {1f*wire*cscale}
cw_dqs_out dqs_out 0 {1f*wire*cscale}

* Control bus wires
${bus_wires}

* Next stage, 8 fF and one INVx4 input
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Start every select latch at the first code
${ic}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
