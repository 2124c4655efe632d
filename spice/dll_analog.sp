* leidelaylock analog top

* Closed-loop blocks
* The measure array hangs on fb and ref_tap through its control cell, so the loop
* alone can be simulated with that cell as the array's load while the array is not armed.
.subckt dll_loop ck_p ck_n dqs_out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 fine_th7 fine_th8 fine_th9 fine_th10 fine_th11 fine_th12 fine_th13 fine_th14 fine_th15 trim0 trim1 trim2
+ rst_n ck_stop
+ ck_div hold late fb ref_tap
+ vdd vddl vss

* Receiver
xrx ck_p ck_n ref vdd vss rx

* Coarse and fine line, output buffer
xcoarse ref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cout vddl vss coarse_line
xfine cout lout fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 fine_th7 fine_th8 fine_th9 fine_th10 fine_th11 fine_th12 fine_th13 fine_th14 fine_th15 trim0 trim1 trim2 vddl vss fine_line
xoutbuf lout dqs_out vddl vss outbuf

* Replica and shaped reference
xreplica lout fb vdd vddl vss replica
xref_delay ref ref_late vdd vss ref_delay
xshaper ref_late ref_p ref_n ref_tap vdd vss edge_shaper

* Detector, divider, stop synchronizer
xbbpd ref_p ref_n fb ref late vdd vss bbpd
xdiv8 ref div_rst ck_div vdd vss div8
xstop ref rst_n ck_stop hold div_rst vdd vss stop_sync

* Inter-block wires
cw_ref ref vss {1f*wire*cscale}
cw_cout cout vss {1f*wire*cscale}
cw_lout lout vss {1f*wire*cscale}
cw_fb fb vss {1f*wire*cscale}
cw_ref_late ref_late vss {1f*wire*cscale}
cw_ref_tap ref_tap vss {1f*wire*cscale}
cw_ref_p ref_p vss {1f*wire*cscale}
cw_ref_n ref_n vss {1f*wire*cscale}
cw_late late vss {1f*wire*cscale}
cw_ck_div ck_div vss {1f*wire*cscale}
cw_hold hold vss {1f*wire*cscale}
cw_div_rst div_rst vss {1f*wire*cscale}
cw_dqs_out dqs_out vss {1f*wire*cscale}

* Control bus wires
cw_sel0 sel0 vss {1f*wire*cscale}
cw_sel1 sel1 vss {1f*wire*cscale}
cw_sel2 sel2 vss {1f*wire*cscale}
cw_sel3 sel3 vss {1f*wire*cscale}
cw_sel4 sel4 vss {1f*wire*cscale}
cw_sel5 sel5 vss {1f*wire*cscale}
cw_sel6 sel6 vss {1f*wire*cscale}
cw_sel7 sel7 vss {1f*wire*cscale}
cw_sel8 sel8 vss {1f*wire*cscale}
cw_sel9 sel9 vss {1f*wire*cscale}
cw_sel10 sel10 vss {1f*wire*cscale}
cw_sel11 sel11 vss {1f*wire*cscale}
cw_sel12 sel12 vss {1f*wire*cscale}
cw_sel13 sel13 vss {1f*wire*cscale}
cw_sel14 sel14 vss {1f*wire*cscale}
cw_sel15 sel15 vss {1f*wire*cscale}
cw_sel16 sel16 vss {1f*wire*cscale}
cw_sel17 sel17 vss {1f*wire*cscale}
cw_sel18 sel18 vss {1f*wire*cscale}
cw_sel19 sel19 vss {1f*wire*cscale}
cw_sel20 sel20 vss {1f*wire*cscale}
cw_sel21 sel21 vss {1f*wire*cscale}
cw_sel22 sel22 vss {1f*wire*cscale}
cw_sel23 sel23 vss {1f*wire*cscale}
cw_sel24 sel24 vss {1f*wire*cscale}
cw_sel25 sel25 vss {1f*wire*cscale}
cw_sel26 sel26 vss {1f*wire*cscale}
cw_sel27 sel27 vss {1f*wire*cscale}
cw_sel28 sel28 vss {1f*wire*cscale}
cw_sel29 sel29 vss {1f*wire*cscale}
cw_sel30 sel30 vss {1f*wire*cscale}
cw_sel31 sel31 vss {1f*wire*cscale}
cw_fine_th0 fine_th0 vss {1f*wire*cscale}
cw_fine_th1 fine_th1 vss {1f*wire*cscale}
cw_fine_th2 fine_th2 vss {1f*wire*cscale}
cw_fine_th3 fine_th3 vss {1f*wire*cscale}
cw_fine_th4 fine_th4 vss {1f*wire*cscale}
cw_fine_th5 fine_th5 vss {1f*wire*cscale}
cw_fine_th6 fine_th6 vss {1f*wire*cscale}
cw_fine_th7 fine_th7 vss {1f*wire*cscale}
cw_fine_th8 fine_th8 vss {1f*wire*cscale}
cw_fine_th9 fine_th9 vss {1f*wire*cscale}
cw_fine_th10 fine_th10 vss {1f*wire*cscale}
cw_fine_th11 fine_th11 vss {1f*wire*cscale}
cw_fine_th12 fine_th12 vss {1f*wire*cscale}
cw_fine_th13 fine_th13 vss {1f*wire*cscale}
cw_fine_th14 fine_th14 vss {1f*wire*cscale}
cw_fine_th15 fine_th15 vss {1f*wire*cscale}
cw_trim0 trim0 vss {1f*wire*cscale}
cw_trim1 trim1 vss {1f*wire*cscale}
cw_trim2 trim2 vss {1f*wire*cscale}

.ends dll_loop

* Whole analog top
.subckt dll_analog ck_p ck_n dqs_out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 fine_th7 fine_th8 fine_th9 fine_th10 fine_th11 fine_th12 fine_th13 fine_th14 fine_th15 trim0 trim1 trim2
+ meas_arm rst_n ck_stop
+ ck_div hold late
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vddl vss

* Loop
xloop ck_p ck_n dqs_out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine_th0 fine_th1 fine_th2 fine_th3 fine_th4 fine_th5 fine_th6 fine_th7 fine_th8 fine_th9 fine_th10 fine_th11 fine_th12 fine_th13 fine_th14 fine_th15 trim0 trim1 trim2
+ rst_n ck_stop
+ ck_div hold late fb ref_tap
+ vdd vddl vss dll_loop

* Measure array
xmeasure meas_arm fb ref_tap
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vddl vss measure_array

* Measure bus wires
cw_meas_arm meas_arm vss {1f*wire*cscale}
cw_q0 q0 vss {1f*wire*cscale}
cw_q1 q1 vss {1f*wire*cscale}
cw_q2 q2 vss {1f*wire*cscale}
cw_q3 q3 vss {1f*wire*cscale}
cw_q4 q4 vss {1f*wire*cscale}
cw_q5 q5 vss {1f*wire*cscale}
cw_q6 q6 vss {1f*wire*cscale}
cw_q7 q7 vss {1f*wire*cscale}
cw_q8 q8 vss {1f*wire*cscale}
cw_q9 q9 vss {1f*wire*cscale}
cw_q10 q10 vss {1f*wire*cscale}
cw_q11 q11 vss {1f*wire*cscale}
cw_q12 q12 vss {1f*wire*cscale}
cw_q13 q13 vss {1f*wire*cscale}
cw_q14 q14 vss {1f*wire*cscale}
cw_q15 q15 vss {1f*wire*cscale}
cw_q16 q16 vss {1f*wire*cscale}
cw_q17 q17 vss {1f*wire*cscale}
cw_q18 q18 vss {1f*wire*cscale}
cw_q19 q19 vss {1f*wire*cscale}
cw_q20 q20 vss {1f*wire*cscale}
cw_q21 q21 vss {1f*wire*cscale}
cw_q22 q22 vss {1f*wire*cscale}
cw_q23 q23 vss {1f*wire*cscale}
cw_q24 q24 vss {1f*wire*cscale}
cw_q25 q25 vss {1f*wire*cscale}
cw_q26 q26 vss {1f*wire*cscale}
cw_q27 q27 vss {1f*wire*cscale}
cw_q28 q28 vss {1f*wire*cscale}
cw_q29 q29 vss {1f*wire*cscale}
cw_q30 q30 vss {1f*wire*cscale}
cw_q31 q31 vss {1f*wire*cscale}

.ends dll_analog
