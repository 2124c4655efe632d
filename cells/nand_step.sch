v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {forward gate} -40 -340 0 0 0.3 0.3 {}
C {pfet.sym} 0 -240 0 0 {name=N1 model=pmos_rvt nfin=2}
T {2 fins, equal to the return gate so line and measure elements load alike} 60 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vddl}
C {pfet.sym} 0 -120 0 0 {name=N2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vddl}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vddl}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_rvt nfin=2}
T {2 fins in series, as in the return gate} 60 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=forward_stack}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 0 120 0 0 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=forward_stack}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=vss}
T {turn gate} 360 -340 0 0 0.3 0.3 {}
C {pfet.sym} 400 -240 0 0 {name=N5 model=pmos_rvt nfin=2}
T {2 fins, its load on in sets the 16.5 ps step at tt} 460 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -270 0 1 {name=l17 lab=turn}
C {lab_pin.sym} 380 -240 0 0 {name=l18 lab=in}
C {lab_pin.sym} 420 -210 0 1 {name=l19 lab=vddl}
C {lab_pin.sym} 420 -240 0 1 {name=l20 lab=vddl}
C {pfet.sym} 400 -120 0 0 {name=N6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 420 -150 0 1 {name=l21 lab=turn}
C {lab_pin.sym} 380 -120 0 0 {name=l22 lab=q}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=vddl}
C {lab_pin.sym} 420 -120 0 1 {name=l24 lab=vddl}
C {nfet.sym} 400 0 0 0 {name=N7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=turn}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=turn_stack}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 120 0 0 {name=N8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 90 0 1 {name=l29 lab=turn_stack}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=q}
C {lab_pin.sym} 420 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l32 lab=vss}
T {return gate} 760 -340 0 0 0.3 0.3 {}
C {pfet.sym} 800 -240 0 0 {name=N9 model=pmos_rvt nfin=2}
T {2 fins, equal to the forward gate} 860 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -270 0 1 {name=l33 lab=ret_out}
C {lab_pin.sym} 780 -240 0 0 {name=l34 lab=ret_in}
C {lab_pin.sym} 820 -210 0 1 {name=l35 lab=vddl}
C {lab_pin.sym} 820 -240 0 1 {name=l36 lab=vddl}
C {pfet.sym} 800 -120 0 0 {name=N10 model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 -150 0 1 {name=l37 lab=ret_out}
C {lab_pin.sym} 780 -120 0 0 {name=l38 lab=turn}
C {lab_pin.sym} 820 -90 0 1 {name=l39 lab=vddl}
C {lab_pin.sym} 820 -120 0 1 {name=l40 lab=vddl}
C {nfet.sym} 800 0 0 0 {name=N11 model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=ret_out}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=ret_in}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=return_stack}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=vss}
C {nfet.sym} 800 120 0 0 {name=N12 model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 90 0 1 {name=l45 lab=return_stack}
C {lab_pin.sym} 780 120 0 0 {name=l46 lab=turn}
C {lab_pin.sym} 820 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l48 lab=vss}
T {enables} 1160 -340 0 0 0.3 0.3 {}
C {pfet.sym} 1200 -240 0 0 {name=N13 model=pmos_rvt nfin=1}
T {minimum, drives two access gates} 1260 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -270 0 1 {name=l49 lab=retime_enable}
C {lab_pin.sym} 1180 -240 0 0 {name=l50 lab=in}
C {lab_pin.sym} 1220 -210 0 1 {name=l51 lab=vddl}
C {lab_pin.sym} 1220 -240 0 1 {name=l52 lab=vddl}
C {nfet.sym} 1200 -120 0 0 {name=N14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 -150 0 1 {name=l53 lab=retime_enable}
C {lab_pin.sym} 1180 -120 0 0 {name=l54 lab=in}
C {lab_pin.sym} 1220 -90 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l56 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=N15 model=pmos_rvt nfin=1}
T {minimum, drives two access gates} 1260 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=sample_enable}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=retime_enable}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=vddl}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vddl}
C {nfet.sym} 1200 120 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 90 0 1 {name=l61 lab=sample_enable}
C {lab_pin.sym} 1180 120 0 0 {name=l62 lab=retime_enable}
C {lab_pin.sym} 1220 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l64 lab=vss}
T {sel sample} 1560 -340 0 0 0.3 0.3 {}
C {pfet.sym} 1600 -240 0 0 {name=N17 model=pmos_rvt nfin=2}
T {2 fins, sinks the write current of the sample latch} 1660 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -270 0 1 {name=l65 lab=sel_b}
C {lab_pin.sym} 1580 -240 0 0 {name=l66 lab=sel}
C {lab_pin.sym} 1620 -210 0 1 {name=l67 lab=vddl}
C {lab_pin.sym} 1620 -240 0 1 {name=l68 lab=vddl}
C {nfet.sym} 1600 -120 0 0 {name=N18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 -150 0 1 {name=l69 lab=sel_b}
C {lab_pin.sym} 1580 -120 0 0 {name=l70 lab=sel}
C {lab_pin.sym} 1620 -90 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 -120 0 1 {name=l72 lab=vss}
C {nfet.sym} 1600 0 0 0 {name=N19 model=nmos_rvt nfin=2}
T {2 fins, writes against a 1-fin pull-up} 1660 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=sample}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=sample_enable}
C {lab_pin.sym} 1620 30 0 1 {name=l75 lab=sel}
C {lab_pin.sym} 1620 0 0 1 {name=l76 lab=vss}
C {nfet.sym} 1600 120 0 0 {name=N20 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 90 0 1 {name=l77 lab=sample_b}
C {lab_pin.sym} 1580 120 0 0 {name=l78 lab=sample_enable}
C {lab_pin.sym} 1620 150 0 1 {name=l79 lab=sel_b}
C {lab_pin.sym} 1620 120 0 1 {name=l80 lab=vss}
C {pfet.sym} 1600 240 0 0 {name=N21 model=pmos_rvt nfin=1}
T {1-fin pull-up, easy to overwrite} 1660 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 210 0 1 {name=l81 lab=sample}
C {lab_pin.sym} 1580 240 0 0 {name=l82 lab=sample_b}
C {lab_pin.sym} 1620 270 0 1 {name=l83 lab=vddl}
C {lab_pin.sym} 1620 240 0 1 {name=l84 lab=vddl}
C {nfet.sym} 1600 360 0 0 {name=N22 model=nmos_rvt nfin=2}
T {2-fin pull-down, writes the retimed latch} 1660 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 330 0 1 {name=l85 lab=sample}
C {lab_pin.sym} 1580 360 0 0 {name=l86 lab=sample_b}
C {lab_pin.sym} 1620 390 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1620 360 0 1 {name=l88 lab=vss}
C {pfet.sym} 1600 480 0 0 {name=N23 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 450 0 1 {name=l89 lab=sample_b}
C {lab_pin.sym} 1580 480 0 0 {name=l90 lab=sample}
C {lab_pin.sym} 1620 510 0 1 {name=l91 lab=vddl}
C {lab_pin.sym} 1620 480 0 1 {name=l92 lab=vddl}
C {nfet.sym} 1600 600 0 0 {name=N24 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 570 0 1 {name=l93 lab=sample_b}
C {lab_pin.sym} 1580 600 0 0 {name=l94 lab=sample}
C {lab_pin.sym} 1620 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l96 lab=vss}
T {sample buffers} 1760 -340 0 0 0.3 0.3 {}
T {The retiming passes see these buffers, never the sample latch, so a slave holding} 1760 -320 0 0 0.15 0.15 {}
T {the old select cannot write it back into the 1-fin keepers of the sample latch.} 1760 -305 0 0 0.15 0.15 {}
C {pfet.sym} 1800 -240 0 0 {name=N32 model=pmos_rvt nfin=1}
T {1 fin, a high reaches the slave through its other side} 1860 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -270 0 1 {name=l139 lab=sample_drv}
C {lab_pin.sym} 1780 -240 0 0 {name=l140 lab=sample_b}
C {lab_pin.sym} 1820 -210 0 1 {name=l141 lab=vddl}
C {lab_pin.sym} 1820 -240 0 1 {name=l142 lab=vddl}
C {nfet.sym} 1800 -120 0 0 {name=N33 model=nmos_rvt nfin=2}
T {2 fins, with the 2-fin pass overwrites the 1-fin slave keeper} 1860 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -150 0 1 {name=l143 lab=sample_drv}
C {lab_pin.sym} 1780 -120 0 0 {name=l144 lab=sample_b}
C {lab_pin.sym} 1820 -90 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1820 -120 0 1 {name=l146 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=N34 model=pmos_rvt nfin=1}
T {as N32} 1860 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l147 lab=sample_drv_b}
C {lab_pin.sym} 1780 0 0 0 {name=l148 lab=sample}
C {lab_pin.sym} 1820 30 0 1 {name=l149 lab=vddl}
C {lab_pin.sym} 1820 0 0 1 {name=l150 lab=vddl}
C {nfet.sym} 1800 120 0 0 {name=N35 model=nmos_rvt nfin=2}
T {as N33} 1860 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 90 0 1 {name=l151 lab=sample_drv_b}
C {lab_pin.sym} 1780 120 0 0 {name=l152 lab=sample}
C {lab_pin.sym} 1820 150 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l154 lab=vss}
T {retimed select} 1960 -340 0 0 0.3 0.3 {}
C {nfet.sym} 2000 -240 0 0 {name=N25 model=nmos_rvt nfin=2}
T {2 fins, writes from the buffers against the 1-fin keepers} 2060 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -270 0 1 {name=l97 lab=q}
C {lab_pin.sym} 1980 -240 0 0 {name=l98 lab=retime_enable}
C {lab_pin.sym} 2020 -210 0 1 {name=l99 lab=sample_drv}
C {lab_pin.sym} 2020 -240 0 1 {name=l100 lab=vss}
C {nfet.sym} 2000 -120 0 0 {name=N26 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 -150 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 1980 -120 0 0 {name=l102 lab=retime_enable}
C {lab_pin.sym} 2020 -90 0 1 {name=l103 lab=sample_drv_b}
C {lab_pin.sym} 2020 -120 0 1 {name=l104 lab=vss}
C {pfet.sym} 2000 0 0 0 {name=N27 model=pmos_rvt nfin=1}
T {minimum keeper} 2060 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l105 lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 2020 30 0 1 {name=l107 lab=vddl}
C {lab_pin.sym} 2020 0 0 1 {name=l108 lab=vddl}
C {nfet.sym} 2000 120 0 0 {name=N28 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 90 0 1 {name=l109 lab=q}
C {lab_pin.sym} 1980 120 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 2020 150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2020 120 0 1 {name=l112 lab=vss}
C {pfet.sym} 2000 240 0 0 {name=N29 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 210 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1980 240 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2020 270 0 1 {name=l115 lab=vddl}
C {lab_pin.sym} 2020 240 0 1 {name=l116 lab=vddl}
C {nfet.sym} 2000 360 0 0 {name=N30 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 330 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 1980 360 0 0 {name=l118 lab=q}
C {lab_pin.sym} 2020 390 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 360 0 1 {name=l120 lab=vss}
C {pfet.sym} 2000 480 0 0 {name=N31 model=pmos_rvt nfin=2}
T {2 fins, overrides the 1-fin keeper} 2060 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 450 0 1 {name=l121 lab=q}
C {lab_pin.sym} 1980 480 0 0 {name=l122 lab=qbp}
C {lab_pin.sym} 2020 510 0 1 {name=l123 lab=vddl}
C {lab_pin.sym} 2020 480 0 1 {name=l124 lab=vddl}
C {wirecap.sym} 2400 -240 0 0 {name=C1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2400 -270 0 1 {name=l125 lab=turn}
C {lab_pin.sym} 2400 -210 0 1 {name=l126 lab=vss}
C {wirecap.sym} 2500 -240 0 0 {name=C2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2500 -270 0 1 {name=l127 lab=retime_enable}
C {lab_pin.sym} 2500 -210 0 1 {name=l128 lab=vss}
C {wirecap.sym} 2600 -240 0 0 {name=C3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2600 -270 0 1 {name=l129 lab=sample_enable}
C {lab_pin.sym} 2600 -210 0 1 {name=l130 lab=vss}
C {wirecap.sym} 2700 -240 0 0 {name=C4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2700 -270 0 1 {name=l131 lab=sel_b}
C {lab_pin.sym} 2700 -210 0 1 {name=l132 lab=vss}
C {wirecap.sym} 2400 -120 0 0 {name=C5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2400 -150 0 1 {name=l133 lab=sample}
C {lab_pin.sym} 2400 -90 0 1 {name=l134 lab=vss}
C {wirecap.sym} 2500 -120 0 0 {name=C6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2500 -150 0 1 {name=l135 lab=sample_b}
C {lab_pin.sym} 2500 -90 0 1 {name=l136 lab=vss}
C {wirecap.sym} 2600 -120 0 0 {name=C7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2600 -150 0 1 {name=l137 lab=q}
C {lab_pin.sym} 2600 -90 0 1 {name=l138 lab=vss}
T {local wire load} 2360 -340 0 0 0.3 0.3 {}
T {sel is sampled while in is high and handed to S while in is low, so S never moves near an edge of in.} -40 -460 0 0 0.3 0.3 {}
T {A single latch open while in is low can be left half written when sel moves just before in rises.} -40 -430 0 0 0.3 0.3 {}
T {S is forced high while the previous element is at or beyond the exit, because in is then parked high} -40 -400 0 0 0.3 0.3 {}
T {and the retiming latch never opens. This also sets S after power-up.} -40 -370 0 0 0.3 0.3 {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -540 0 0 {name=p2 lab=ret_in}
C {ipin.sym} -300 -580 0 0 {name=p3 lab=sel}
C {ipin.sym} -300 -620 0 0 {name=p4 lab=qbp}
C {opin.sym} -150 -660 0 0 {name=p5 lab=out}
C {opin.sym} -150 -700 0 0 {name=p6 lab=ret_out}
C {opin.sym} -150 -740 0 0 {name=p7 lab=qb}
C {iopin.sym} -150 -780 0 0 {name=p8 lab=vddl}
C {iopin.sym} -150 -820 0 0 {name=p9 lab=vss}
