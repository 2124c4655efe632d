* Fine span calibrator

.subckt span_cal arm ref trim0 trim1 trim2 late vdd vddl vss

* Gate the launch edge
Ngate_p1 launch_b ref vddl vddl pmos_rvt l=20n nfin=2
Ngate_p2 launch_b arm vddl vddl pmos_rvt l=20n nfin=2
Ngate_n1 launch_b ref gate_stack vss nmos_rvt l=20n nfin=2
Ngate_n2 gate_stack arm vss vss nmos_rvt l=20n nfin=2
Nlaunch_p launch launch_b vddl vddl pmos_rvt l=20n nfin=4
Nlaunch_n launch launch_b vss vss nmos_rvt l=20n nfin=4
Claunch_b launch_b vss {0.15f*wire*cscale}
Cgate_stack gate_stack vss {0.15f*wire*cscale}
Claunch launch vss {0.15f*wire*cscale}

* Long path
* Every element ties out to ret_in, so an edge passes its forward and return gates in series
* as in the measure array. A saff input device on ret_out stands in for the array's tap.
Xlong1 launch long1_fwd vss vddl long1_fwd long1_ret long1_qb vddl vss nand_step
Ndummy_long1 vss long1_ret vss vss nmos_rvt l=20n nfin=2
Clong1_fwd long1_fwd vss {0.15f*wire*cscale}
Clong1_ret long1_ret vss {0.15f*wire*cscale}
Clong1_qb long1_qb vss {0.15f*wire*cscale}

Xlong2 long1_ret long2_fwd vss long1_qb long2_fwd long2_ret long2_qb vddl vss nand_step
Ndummy_long2 vss long2_ret vss vss nmos_rvt l=20n nfin=2
Clong2_fwd long2_fwd vss {0.15f*wire*cscale}
Clong2_ret long2_ret vss {0.15f*wire*cscale}
Clong2_qb long2_qb vss {0.15f*wire*cscale}

Xlong3 long2_ret long3_fwd vss long2_qb long3_fwd long3_ret long3_qb vddl vss nand_step
Ndummy_long3 vss long3_ret vss vss nmos_rvt l=20n nfin=2
Clong3_fwd long3_fwd vss {0.15f*wire*cscale}
Clong3_ret long3_ret vss {0.15f*wire*cscale}
Clong3_qb long3_qb vss {0.15f*wire*cscale}

Xfine_none1 long3_ret long_mid vss vss vss vss vss vss vss vss trim0 trim1 trim2 vddl vss fine_line
Clong_mid long_mid vss {0.15f*wire*cscale}
Xfine_none2 long_mid long_out vss vss vss vss vss vss vss vss trim0 trim1 trim2 vddl vss fine_line
Clong_out long_out vss {0.15f*wire*cscale}

* Short path
* The paths share long1, and two fine spans stand against two elements, so the mismatch of one
* element or one fine line counts half in each step. Against a single element, one seed's
* span_cal trimmed the main line to 1.284 coarse steps at tt.
Xfine_all1 long1_ret short_mid vddl vddl vddl vddl vddl vddl vddl vddl trim0 trim1 trim2 vddl vss fine_line
Cshort_mid short_mid vss {0.15f*wire*cscale}
Xfine_all2 short_mid short_out vddl vddl vddl vddl vddl vddl vddl vddl trim0 trim1 trim2 vddl vss fine_line
Cshort_out short_out vss {0.15f*wire*cscale}

* Compare arrivals
* long_out clocks the saff and also drives db, so the pair weighs short_out against long_out
* while long_out is still rising. With a fixed level on db the saff's late sampling instant
* would count as span, more than 30 ps of it at tt.
Xcompare long_out short_out long_out late late_b vdd vss saff
Clate_b late_b vss {0.15f*wire*cscale}

* Centre the threshold
* The flop resolves a few ps after long_out crosses its clock threshold while short_out keeps
* rising, and long3 drives a whole fine line, so span_cal calls a span short until it is over
* one step. In the fine bench with mismatch, 1.25 fF left the mean trimmed span at 1.05 coarse
* steps at tt, and 1.75 fF gives 1.00 at tt and ff and 0.97 at ss, where this load slows
* short_out more than the step grows.
Cskew short_out vss {1.75f*cscale}

* Balance the path loads
* short_out carries gates equal to the saff clock pin (8n, 3p) that long_out also drives.
Nbalance_n vss short_out vss vss nmos_rvt l=20n nfin=8
Nbalance_p vdd short_out vdd vdd pmos_rvt l=20n nfin=3

.ends span_cal
