v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt nfin=34}
T {lvt and wider than the n tail, evens the duty cycle. rvt tails sat near threshold at ss, 0.665 V and -40 C, where their offsets set most of the spread of D1.} 60 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ptail}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {pfet.sym} -200 -150 0 0 {name=N2 model=pmos_slvt nfin=4}
T {6 copies of 4 fins, 24 in all against kickback on the replica shaper. Two-fin copies stalled the operating point and slowed every transient about five times. With slvt the replica offset moves 1.2 ps over the corners, with lvt 2.2 ps.} -140 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -180 0 1 {name=l5 lab=bias}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=ck_n}
C {lab_pin.sym} -180 -120 0 1 {name=l7 lab=ptail}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=vdd}
C {pfet.sym} 200 -150 0 0 {name=N3 model=pmos_slvt nfin=4}
T {matches N2, 6 copies} 260 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -180 0 1 {name=l9 lab=amp}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=ck_p}
C {lab_pin.sym} 220 -120 0 1 {name=l11 lab=ptail}
C {lab_pin.sym} 220 -150 0 1 {name=l12 lab=vdd}
C {nfet.sym} -200 150 0 0 {name=N4 model=nmos_lvt nfin=2}
T {lvt, 10 copies of 2 fins, a little narrower than the p pair} -140 130 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 120 0 1 {name=l13 lab=bias}
C {lab_pin.sym} -220 150 0 0 {name=l14 lab=ck_n}
C {lab_pin.sym} -180 180 0 1 {name=l15 lab=ntail}
C {lab_pin.sym} -180 150 0 1 {name=l16 lab=vss}
C {nfet.sym} 200 150 0 0 {name=N5 model=nmos_lvt nfin=2}
T {matches N4, 10 copies} 260 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 120 0 1 {name=l17 lab=amp}
C {lab_pin.sym} 180 150 0 0 {name=l18 lab=ck_p}
C {lab_pin.sym} 220 180 0 1 {name=l19 lab=ntail}
C {lab_pin.sym} 220 150 0 1 {name=l20 lab=vss}
C {nfet.sym} 0 300 0 0 {name=N6 model=nmos_lvt nfin=28}
T {lvt wide tail, the self-bias sits near threshold} 60 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=ntail}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
C {pfet.sym} 600 -100 0 0 {name=N7 model=pmos_rvt nfin=2}
T {5 copies of 2 fins, drives ref, about 5 fF} 660 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdd}
C {nfet.sym} 600 100 0 0 {name=N8 model=nmos_rvt nfin=2}
T {6 copies of 2 fins, n wider than p, evens the duty cycle} 660 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=amp}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
C {wirecap.sym} 900 0 0 0 {name=C1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 900 -30 0 1 {name=l33 lab=bias}
C {lab_pin.sym} 900 30 0 1 {name=l34 lab=vss}
C {wirecap.sym} 1000 0 0 0 {name=C2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 -30 0 1 {name=l35 lab=amp}
C {lab_pin.sym} 1000 30 0 1 {name=l36 lab=vss}
C {wirecap.sym} 1100 0 0 0 {name=C3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1100 -30 0 1 {name=l37 lab=ptail}
C {lab_pin.sym} 1100 30 0 1 {name=l38 lab=vss}
C {wirecap.sym} 1200 0 0 0 {name=C4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 -30 0 1 {name=l39 lab=ntail}
C {lab_pin.sym} 1200 30 0 1 {name=l40 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=ck_n}
C {opin.sym} -400 -480 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=vss}
T {N2 repeated, each copy draws its own offset} 3120 -60 0 0 0.12 0.12 {}
C {pfet.sym} 3120 0 0 0 {name=N2_1 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3140 -30 0 1 {name=l41 lab=bias}
C {lab_pin.sym} 3100 0 0 0 {name=l42 lab=ck_n}
C {lab_pin.sym} 3140 30 0 1 {name=l43 lab=ptail}
C {lab_pin.sym} 3140 0 0 1 {name=l44 lab=vdd}
C {pfet.sym} 3240 0 0 0 {name=N2_2 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3260 -30 0 1 {name=l45 lab=bias}
C {lab_pin.sym} 3220 0 0 0 {name=l46 lab=ck_n}
C {lab_pin.sym} 3260 30 0 1 {name=l47 lab=ptail}
C {lab_pin.sym} 3260 0 0 1 {name=l48 lab=vdd}
C {pfet.sym} 3360 0 0 0 {name=N2_3 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3380 -30 0 1 {name=l49 lab=bias}
C {lab_pin.sym} 3340 0 0 0 {name=l50 lab=ck_n}
C {lab_pin.sym} 3380 30 0 1 {name=l51 lab=ptail}
C {lab_pin.sym} 3380 0 0 1 {name=l52 lab=vdd}
C {pfet.sym} 3480 0 0 0 {name=N2_4 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3500 -30 0 1 {name=l53 lab=bias}
C {lab_pin.sym} 3460 0 0 0 {name=l54 lab=ck_n}
C {lab_pin.sym} 3500 30 0 1 {name=l55 lab=ptail}
C {lab_pin.sym} 3500 0 0 1 {name=l56 lab=vdd}
C {pfet.sym} 3600 0 0 0 {name=N2_5 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3620 -30 0 1 {name=l57 lab=bias}
C {lab_pin.sym} 3580 0 0 0 {name=l58 lab=ck_n}
C {lab_pin.sym} 3620 30 0 1 {name=l59 lab=ptail}
C {lab_pin.sym} 3620 0 0 1 {name=l60 lab=vdd}
T {N3 repeated, each copy draws its own offset} 3120 240 0 0 0.12 0.12 {}
C {pfet.sym} 3120 300 0 0 {name=N3_1 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3140 270 0 1 {name=l61 lab=amp}
C {lab_pin.sym} 3100 300 0 0 {name=l62 lab=ck_p}
C {lab_pin.sym} 3140 330 0 1 {name=l63 lab=ptail}
C {lab_pin.sym} 3140 300 0 1 {name=l64 lab=vdd}
C {pfet.sym} 3240 300 0 0 {name=N3_2 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3260 270 0 1 {name=l65 lab=amp}
C {lab_pin.sym} 3220 300 0 0 {name=l66 lab=ck_p}
C {lab_pin.sym} 3260 330 0 1 {name=l67 lab=ptail}
C {lab_pin.sym} 3260 300 0 1 {name=l68 lab=vdd}
C {pfet.sym} 3360 300 0 0 {name=N3_3 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3380 270 0 1 {name=l69 lab=amp}
C {lab_pin.sym} 3340 300 0 0 {name=l70 lab=ck_p}
C {lab_pin.sym} 3380 330 0 1 {name=l71 lab=ptail}
C {lab_pin.sym} 3380 300 0 1 {name=l72 lab=vdd}
C {pfet.sym} 3480 300 0 0 {name=N3_4 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3500 270 0 1 {name=l73 lab=amp}
C {lab_pin.sym} 3460 300 0 0 {name=l74 lab=ck_p}
C {lab_pin.sym} 3500 330 0 1 {name=l75 lab=ptail}
C {lab_pin.sym} 3500 300 0 1 {name=l76 lab=vdd}
C {pfet.sym} 3600 300 0 0 {name=N3_5 model=pmos_slvt nfin=4}
C {lab_pin.sym} 3620 270 0 1 {name=l77 lab=amp}
C {lab_pin.sym} 3580 300 0 0 {name=l78 lab=ck_p}
C {lab_pin.sym} 3620 330 0 1 {name=l79 lab=ptail}
C {lab_pin.sym} 3620 300 0 1 {name=l80 lab=vdd}
T {N4 repeated, each copy draws its own offset} 3120 540 0 0 0.12 0.12 {}
C {nfet.sym} 3120 600 0 0 {name=N4_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 570 0 1 {name=l81 lab=bias}
C {lab_pin.sym} 3100 600 0 0 {name=l82 lab=ck_n}
C {lab_pin.sym} 3140 630 0 1 {name=l83 lab=ntail}
C {lab_pin.sym} 3140 600 0 1 {name=l84 lab=vss}
C {nfet.sym} 3240 600 0 0 {name=N4_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3260 570 0 1 {name=l85 lab=bias}
C {lab_pin.sym} 3220 600 0 0 {name=l86 lab=ck_n}
C {lab_pin.sym} 3260 630 0 1 {name=l87 lab=ntail}
C {lab_pin.sym} 3260 600 0 1 {name=l88 lab=vss}
C {nfet.sym} 3360 600 0 0 {name=N4_3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3380 570 0 1 {name=l89 lab=bias}
C {lab_pin.sym} 3340 600 0 0 {name=l90 lab=ck_n}
C {lab_pin.sym} 3380 630 0 1 {name=l91 lab=ntail}
C {lab_pin.sym} 3380 600 0 1 {name=l92 lab=vss}
C {nfet.sym} 3480 600 0 0 {name=N4_4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3500 570 0 1 {name=l93 lab=bias}
C {lab_pin.sym} 3460 600 0 0 {name=l94 lab=ck_n}
C {lab_pin.sym} 3500 630 0 1 {name=l95 lab=ntail}
C {lab_pin.sym} 3500 600 0 1 {name=l96 lab=vss}
C {nfet.sym} 3600 600 0 0 {name=N4_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3620 570 0 1 {name=l97 lab=bias}
C {lab_pin.sym} 3580 600 0 0 {name=l98 lab=ck_n}
C {lab_pin.sym} 3620 630 0 1 {name=l99 lab=ntail}
C {lab_pin.sym} 3620 600 0 1 {name=l100 lab=vss}
C {nfet.sym} 3720 600 0 0 {name=N4_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3740 570 0 1 {name=l101 lab=bias}
C {lab_pin.sym} 3700 600 0 0 {name=l102 lab=ck_n}
C {lab_pin.sym} 3740 630 0 1 {name=l103 lab=ntail}
C {lab_pin.sym} 3740 600 0 1 {name=l104 lab=vss}
C {nfet.sym} 3840 600 0 0 {name=N4_7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3860 570 0 1 {name=l105 lab=bias}
C {lab_pin.sym} 3820 600 0 0 {name=l106 lab=ck_n}
C {lab_pin.sym} 3860 630 0 1 {name=l107 lab=ntail}
C {lab_pin.sym} 3860 600 0 1 {name=l108 lab=vss}
C {nfet.sym} 3960 600 0 0 {name=N4_8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3980 570 0 1 {name=l109 lab=bias}
C {lab_pin.sym} 3940 600 0 0 {name=l110 lab=ck_n}
C {lab_pin.sym} 3980 630 0 1 {name=l111 lab=ntail}
C {lab_pin.sym} 3980 600 0 1 {name=l112 lab=vss}
C {nfet.sym} 4080 600 0 0 {name=N4_9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4100 570 0 1 {name=l113 lab=bias}
C {lab_pin.sym} 4060 600 0 0 {name=l114 lab=ck_n}
C {lab_pin.sym} 4100 630 0 1 {name=l115 lab=ntail}
C {lab_pin.sym} 4100 600 0 1 {name=l116 lab=vss}
T {N5 repeated, each copy draws its own offset} 3120 840 0 0 0.12 0.12 {}
C {nfet.sym} 3120 900 0 0 {name=N5_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 870 0 1 {name=l117 lab=amp}
C {lab_pin.sym} 3100 900 0 0 {name=l118 lab=ck_p}
C {lab_pin.sym} 3140 930 0 1 {name=l119 lab=ntail}
C {lab_pin.sym} 3140 900 0 1 {name=l120 lab=vss}
C {nfet.sym} 3240 900 0 0 {name=N5_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3260 870 0 1 {name=l121 lab=amp}
C {lab_pin.sym} 3220 900 0 0 {name=l122 lab=ck_p}
C {lab_pin.sym} 3260 930 0 1 {name=l123 lab=ntail}
C {lab_pin.sym} 3260 900 0 1 {name=l124 lab=vss}
C {nfet.sym} 3360 900 0 0 {name=N5_3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3380 870 0 1 {name=l125 lab=amp}
C {lab_pin.sym} 3340 900 0 0 {name=l126 lab=ck_p}
C {lab_pin.sym} 3380 930 0 1 {name=l127 lab=ntail}
C {lab_pin.sym} 3380 900 0 1 {name=l128 lab=vss}
C {nfet.sym} 3480 900 0 0 {name=N5_4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3500 870 0 1 {name=l129 lab=amp}
C {lab_pin.sym} 3460 900 0 0 {name=l130 lab=ck_p}
C {lab_pin.sym} 3500 930 0 1 {name=l131 lab=ntail}
C {lab_pin.sym} 3500 900 0 1 {name=l132 lab=vss}
C {nfet.sym} 3600 900 0 0 {name=N5_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3620 870 0 1 {name=l133 lab=amp}
C {lab_pin.sym} 3580 900 0 0 {name=l134 lab=ck_p}
C {lab_pin.sym} 3620 930 0 1 {name=l135 lab=ntail}
C {lab_pin.sym} 3620 900 0 1 {name=l136 lab=vss}
C {nfet.sym} 3720 900 0 0 {name=N5_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3740 870 0 1 {name=l137 lab=amp}
C {lab_pin.sym} 3700 900 0 0 {name=l138 lab=ck_p}
C {lab_pin.sym} 3740 930 0 1 {name=l139 lab=ntail}
C {lab_pin.sym} 3740 900 0 1 {name=l140 lab=vss}
C {nfet.sym} 3840 900 0 0 {name=N5_7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3860 870 0 1 {name=l141 lab=amp}
C {lab_pin.sym} 3820 900 0 0 {name=l142 lab=ck_p}
C {lab_pin.sym} 3860 930 0 1 {name=l143 lab=ntail}
C {lab_pin.sym} 3860 900 0 1 {name=l144 lab=vss}
C {nfet.sym} 3960 900 0 0 {name=N5_8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3980 870 0 1 {name=l145 lab=amp}
C {lab_pin.sym} 3940 900 0 0 {name=l146 lab=ck_p}
C {lab_pin.sym} 3980 930 0 1 {name=l147 lab=ntail}
C {lab_pin.sym} 3980 900 0 1 {name=l148 lab=vss}
C {nfet.sym} 4080 900 0 0 {name=N5_9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4100 870 0 1 {name=l149 lab=amp}
C {lab_pin.sym} 4060 900 0 0 {name=l150 lab=ck_p}
C {lab_pin.sym} 4100 930 0 1 {name=l151 lab=ntail}
C {lab_pin.sym} 4100 900 0 1 {name=l152 lab=vss}
T {N7 repeated, each copy draws its own offset} 3120 1140 0 0 0.12 0.12 {}
C {pfet.sym} 3120 1200 0 0 {name=N7_1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3140 1170 0 1 {name=l153 lab=out}
C {lab_pin.sym} 3100 1200 0 0 {name=l154 lab=amp}
C {lab_pin.sym} 3140 1230 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3140 1200 0 1 {name=l156 lab=vdd}
C {pfet.sym} 3240 1200 0 0 {name=N7_2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3260 1170 0 1 {name=l157 lab=out}
C {lab_pin.sym} 3220 1200 0 0 {name=l158 lab=amp}
C {lab_pin.sym} 3260 1230 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3260 1200 0 1 {name=l160 lab=vdd}
C {pfet.sym} 3360 1200 0 0 {name=N7_3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3380 1170 0 1 {name=l161 lab=out}
C {lab_pin.sym} 3340 1200 0 0 {name=l162 lab=amp}
C {lab_pin.sym} 3380 1230 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3380 1200 0 1 {name=l164 lab=vdd}
C {pfet.sym} 3480 1200 0 0 {name=N7_4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3500 1170 0 1 {name=l165 lab=out}
C {lab_pin.sym} 3460 1200 0 0 {name=l166 lab=amp}
C {lab_pin.sym} 3500 1230 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 3500 1200 0 1 {name=l168 lab=vdd}
T {N8 repeated, each copy draws its own offset} 3120 1440 0 0 0.12 0.12 {}
C {nfet.sym} 3120 1500 0 0 {name=N8_1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3140 1470 0 1 {name=l169 lab=out}
C {lab_pin.sym} 3100 1500 0 0 {name=l170 lab=amp}
C {lab_pin.sym} 3140 1530 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3140 1500 0 1 {name=l172 lab=vss}
C {nfet.sym} 3240 1500 0 0 {name=N8_2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3260 1470 0 1 {name=l173 lab=out}
C {lab_pin.sym} 3220 1500 0 0 {name=l174 lab=amp}
C {lab_pin.sym} 3260 1530 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3260 1500 0 1 {name=l176 lab=vss}
C {nfet.sym} 3360 1500 0 0 {name=N8_3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3380 1470 0 1 {name=l177 lab=out}
C {lab_pin.sym} 3340 1500 0 0 {name=l178 lab=amp}
C {lab_pin.sym} 3380 1530 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3380 1500 0 1 {name=l180 lab=vss}
C {nfet.sym} 3480 1500 0 0 {name=N8_4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3500 1470 0 1 {name=l181 lab=out}
C {lab_pin.sym} 3460 1500 0 0 {name=l182 lab=amp}
C {lab_pin.sym} 3500 1530 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3500 1500 0 1 {name=l184 lab=vss}
C {nfet.sym} 3600 1500 0 0 {name=N8_5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3620 1470 0 1 {name=l185 lab=out}
C {lab_pin.sym} 3580 1500 0 0 {name=l186 lab=amp}
C {lab_pin.sym} 3620 1530 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3620 1500 0 1 {name=l188 lab=vss}
