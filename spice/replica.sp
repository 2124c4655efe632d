* Replica of receiver and output buffer

.subckt replica in fb vdd vddl vss

* Shape the line edge like the pad clock
xshaper in pad_p pad_n pad_tap vdd vss edge_shaper
cw_pad_p pad_p vss {0.15f*wire*cscale}
cw_pad_n pad_n vss {0.15f*wire*cscale}

* Load the tap as the measure control loads the reference shaper's
Ntap_n vss pad_tap vss vss nmos_rvt l=20n nfin=5
Ntap_p vdd pad_tap vdd vdd pmos_rvt l=20n nfin=5
cw_pad_tap pad_tap vss {1f*wire*cscale}

* Receive it on the rx copy
xrx pad_p pad_n ref_copy vdd vss rx

* Load ref_copy like ref
* ref drives the coarse line (nand_step in, 5n 5p), the two bbpd retimers and both stop_sync
* flops (saff clk, 8n 3p each), div8 (inverter, 1n 1p) and ref_delay (5n 5p). The outbuf copy input has the fins of the ref_delay input, and the gates below carry
* the rest.
N1 vss ref_copy vss vss nmos_rvt l=20n nfin=38 $ 5 + 8 + 8 + 8 + 8 + 1
N2 vdd ref_copy vdd vdd pmos_rvt l=20n nfin=18 $ 5 + 3 + 3 + 3 + 3 + 1
cw_ref_copy ref_copy vss {1f*wire*cscale}

* Drive fb through the outbuf copy
* The copy sits on vddl like outbuf, so a change of vddl alone moves fb with dqs_out and the loop
* sees it. ctrim plus the fan-out of fb (the bbpd flop's clk, 8n 5p, meas_ctrl start, 1 fF wire) equals
* the next stage of dqs_out (8 fF, INVx4 gates, 1 fF wire). It is trimmed so that two outbufs
* from one driver, one into each load, rise together at tt.
xoutbuf ref_copy fb vddl vss outbuf
ctrim fb vss {8.14f*cscale}

.ends replica
