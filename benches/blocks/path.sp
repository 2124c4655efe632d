leidelaylock block run, forward path with codes held

.include ${header}
.include ${netlist}
${levels}

* Supplies
vvdd vdd 0 ${vdd}
vvddl vddl 0 ${vddl}

* Pad clock through 100 ohm
vck_p ck_p_source 0 pulse(${pad_low} ${pad_high} 0 ${edge} ${edge} ${pad_width} ${period})
vck_n ck_n_source 0 pulse(${pad_high} ${pad_low} 0 ${edge} ${edge} ${pad_width} ${period})
rck_p ck_p_source ck_p 100
rck_n ck_n_source ck_n 100

* Controller outputs held by the bench
* The code starts at coarse 10 and drops to the entry point, coarse 2 fine 0 at trim 4.
${codes}
vmeas_arm meas_arm 0 0
vrst_n rst_n 0 ${vdd}
vck_stop ck_stop 0 0

* Closed-loop blocks
xdll ck_p ck_n dqs_out
+ ${sel}
+ ${fine} ${trim}
+ rst_n ck_stop
+ ck_div hold late fb ref_tap
+ vdd vddl 0 dll_loop

* Load fb and ref_tap with the measure control
xmeasure_ctrl meas_arm fb ref_tap go stop vdd 0 meas_ctrl
cw_go go 0 {1f*wire*cscale}
cw_stop stop 0 {1f*wire*cscale}
cw_meas_arm meas_arm 0 {1f*wire*cscale}

* Next stage, 8 fF and one INVx4 input
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Start the select latches at the first code
${ic}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
