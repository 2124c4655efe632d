leidelaylock block run, measure array at set start-to-stop spacings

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

* Shaped reference, the stop side
xref_delay ref ref_late vdd 0 ref_delay
cw_ref_late ref_late 0 {1f*wire*cscale}
xshaper ref_late ref_p ref_n ref_tap vdd 0 edge_shaper
cw_ref_p ref_p 0 {1f*wire*cscale}
cw_ref_n ref_n 0 {1f*wire*cscale}
cw_ref_tap ref_tap 0 {1f*wire*cscale}

* Line output stand-in through 100 ohm into the replica, the start side
* Its rising edges move earlier by one spacing step for each measurement.
${start}
rline line_source lout 100
cw_lout lout 0 {1f*wire*cscale}
xreplica lout fb vdd vddl 0 replica
cw_fb fb 0 {1f*wire*cscale}

* Detector on fb and the shaped reference
xbbpd ref_p ref_n fb ref late vdd 0 bbpd
cw_late late 0 {1f*wire*cscale}

* Arm, one measurement every two cycles
${arm}
cw_meas_arm meas_arm 0 {1f*wire*cscale}

* Measure array
xmeasure meas_arm fb ref_tap
+ ${meter}
+ vdd vddl 0 measure_array
${meter_wires}

* Start the flop threshold settled
* Its divider and decoupling cap settle in about 1 ns, five cycles, which a run from zero
* would spend.
.ic v(xmeasure.threshold)=${threshold}

.save ${save}
.options method=trap acct
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
