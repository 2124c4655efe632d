leidelaylock noise bench, ${title}

.include ${header}
.include ${netlist}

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

* Fan-out of ref besides the coarse line
* ref_delay's input (5n 5p), the two bbpd retimers and both stop_sync flops (saff clk, 8n 3p
* each) and div8 (1n 1p)
Nref_load_n 0 ref 0 0 nmos_rvt l=20n nfin=38
Nref_load_p vdd ref vdd vdd pmos_rvt l=20n nfin=18

* Coarse line head, exit at element ${exit}
* Elements as coarse_line builds them. The element beyond the exit parks its return output high.
${head}
cw_cout cout 0 {1f*wire*cscale}

* Main fine line
xfine cout lout ${fine} ${trim} vddl 0 fine_line
cw_lout lout 0 {1f*wire*cscale}

* Replica input on lout, the edge_shaper's first inverter
Nreplica_in_n 0 lout 0 0 nmos_rvt l=20n nfin=5
Nreplica_in_p vdd lout vdd vdd pmos_rvt l=20n nfin=5

* Output buffer into the next stage, 8 fF and one INVx4 input
xoutbuf lout dqs_out vddl 0 outbuf
cw_dqs_out dqs_out 0 {1f*wire*cscale}
cnext dqs_out 0 {8f*cscale}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {2f*cscale}

* Codes held by the bench
${codes}
cw_fine_th0 fine_th0 0 {1f*wire*cscale}
cw_fine_th1 fine_th1 0 {1f*wire*cscale}
cw_fine_th2 fine_th2 0 {1f*wire*cscale}
cw_fine_th3 fine_th3 0 {1f*wire*cscale}
cw_fine_th4 fine_th4 0 {1f*wire*cscale}
cw_fine_th5 fine_th5 0 {1f*wire*cscale}
cw_fine_th6 fine_th6 0 {1f*wire*cscale}
cw_trim0 trim0 0 {1f*wire*cscale}
cw_trim1 trim1 0 {1f*wire*cscale}
cw_trim2 trim2 0 {1f*wire*cscale}

${analysis}
.end
