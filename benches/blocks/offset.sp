leidelaylock block run, open-loop detector balance

* Draw the device offsets
* The corner header sets a seed of its own, and ngspice keeps the first seed option it reads,
* so the seed goes ahead of the header.
${seed}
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

* Receiver
xrx ck_p ck_n ref vdd 0 rx
cw_ref ref 0 {1f*wire*cscale}

* Fan-out of ref besides ref_delay and the detector's retimers
* The coarse line input is a nand_step's 5 n-fins and 5 p-fins, stop_sync has two saff clocks,
* and div8 one inverter.
Nline_in_n 0 ref 0 0 nmos_rvt l=20n nfin=5
Nline_in_p vdd ref vdd vdd pmos_rvt l=20n nfin=5
Nsync1_clk_n 0 ref 0 0 nmos_rvt l=20n nfin=8
Nsync1_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Nsync2_clk_n 0 ref 0 0 nmos_rvt l=20n nfin=8
Nsync2_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Ndiv_ck_n 0 ref 0 0 nmos_rvt l=20n nfin=1
Ndiv_ck_p vdd ref vdd vdd pmos_rvt l=20n nfin=1

* Shaped reference
xref_delay ref ref_late vdd 0 ref_delay
xshaper ref_late ref_p ref_n ref_tap vdd 0 edge_shaper
cw_ref_late ref_late 0 {1f*wire*cscale}
cw_ref_p ref_p 0 {1f*wire*cscale}
cw_ref_n ref_n 0 {1f*wire*cscale}
cw_ref_tap ref_tap 0 {1f*wire*cscale}

* Measure control's stop input on ref_tap
Nmeas_ref_n 0 ref_tap 0 0 nmos_rvt l=20n nfin=5
Nmeas_ref_p vdd ref_tap vdd vdd pmos_rvt l=20n nfin=5

* Line output from the bench
* A source steps the edge later by ${ramp} each cycle and drives lout through a copy of the
* fine line's output stage, so lout has the loop's edge rate and drive at every corner.
vline line_source 0 pulse(${vdd} 0 ${line_delay} ${line_edge} ${line_edge} ${line_width} ${line_period})
rline line_source line_ramp 100
cw_line_ramp line_ramp 0 {0.15f*wire*cscale}
Nline_out_p lout line_ramp vddl vddl pmos_rvt l=20n nfin=12
Nline_out_n lout line_ramp 0 0 nmos_rvt l=20n nfin=6
cw_lout lout 0 {1f*wire*cscale}

* Output buffer into the next stage, 8 fF and an INVx4 input
xoutbuf lout dqs_out vddl 0 outbuf
cw_dqs_out dqs_out 0 {1f*wire*cscale}
cnext dqs_out 0 {8f*cscale}
Nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
Nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Replica and the measure control's start input on fb
xreplica lout fb vdd vddl 0 replica
cw_fb fb 0 {1f*wire*cscale}
Nmeas_start_n 0 fb 0 0 nmos_rvt l=20n nfin=5
Nmeas_start_p vdd fb vdd vdd pmos_rvt l=20n nfin=5

* Detector
xbbpd ref_p ref_n fb ref late vdd 0 bbpd
cw_late late 0 {1f*wire*cscale}

.save ${save}
.options method=trap acct

* Start from zero
* With one seed's offsets ngspice found no operating point at the receiver's tail nodes, so the
* run starts from zero volts, as the loop decks do, and the first cycles are not read.
.tran ${ceiling} ${tstop} 0 ${ceiling} uic
.end
