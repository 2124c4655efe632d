leidelaylock hold bench, analog top with codes held, ${title}

.include ${header}
.include ${netlist}
${levels}

* Supplies of the DLL
vvdd vdd 0 ${vdd}
vvddl vddl 0 ${vddl}

* Supplies of the loads
* The next stage and the controller's input gates draw from their own sources, so that
* the DLL's power counts only the charge that its own blocks take.
vnext next_vdd 0 ${vdd}
vlogic logic 0 ${vdd}

* Pad clock through 100 ohm
vck_p ck_p_source 0 pulse(${pad_low} ${pad_high} 0 ${edge} ${edge} ${pad_width} ${period})
vck_n ck_n_source 0 pulse(${pad_high} ${pad_low} 0 ${edge} ${edge} ${pad_width} ${period})
rck_p ck_p_source ck_p 100
rck_n ck_n_source ck_n 100

* Controller outputs held by the bench
* The measure array stays idle with its arm input low.
${codes}
vmeas_arm meas_arm 0 0
vrst_n rst_n 0 ${vdd}
vck_stop ck_stop 0 0

* Analog top
xdll ck_p ck_n dqs_out
+ ${sel}
+ ${fine} ${trim}
+ meas_arm rst_n ck_stop
+ ck_div hold late
+ ${meter}
+ vdd vddl 0 dll_analog

* Load each controller input with one logic input
${logic_loads}

* Next stage, 8 fF and one INVx4 input
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out next_vdd next_vdd pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Start the select latches at the held code and the array's threshold at its level
${ic}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
