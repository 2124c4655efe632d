v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Isolated sense-amp flop} -700 -400 0 0 0.5 0.5 {}
T {StrongARM stage} -700 -200 0 0 0.3 0.3 {}
T {Isolation buffers} 900 -450 0 0 0.3 0.3 {}
T {SR latch} 1900 -450 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=N1 model=nmos_rvt nfin=8}
T {nfin 8 pulls the common source to vss at once, as in saff} 40 635 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=vss}
C {nfet.sym} -200 400 0 0 {name=N2 model=nmos_rvt nfin=1}
T {2 one-fin copies, 2 fins as in saff, so ref_p and ref_n keep their load} -160 435 0 0 0.12 0.12 {}
C {lab_pin.sym} -180 370 0 1 {name=l5 lab=pair_d}
C {lab_pin.sym} -220 400 0 0 {name=l6 lab=d}
C {lab_pin.sym} -180 430 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 400 0 1 {name=l8 lab=vss}
C {nfet.sym} 200 400 0 0 {name=N3 model=nmos_rvt nfin=1}
T {2 one-fin copies, as N2} 240 435 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=pair_db}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=db}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
C {nfet.sym} -200 200 0 0 {name=N4 model=nmos_rvt nfin=1}
T {latch at one fin, its node capacitance sets the regeneration time} -160 235 0 0 0.12 0.12 {}
C {lab_pin.sym} -180 170 0 1 {name=l13 lab=set_n}
C {lab_pin.sym} -220 200 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} -180 230 0 1 {name=l15 lab=pair_d}
C {lab_pin.sym} -180 200 0 1 {name=l16 lab=vss}
C {nfet.sym} 200 200 0 0 {name=N5 model=nmos_rvt nfin=1}
T {one fin, as N4} 240 235 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=reset_n}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=set_n}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=pair_db}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=vss}
C {pfet.sym} -200 0 0 0 {name=N6 model=pmos_rvt nfin=1}
T {one fin, as N4} -160 35 0 0 0.12 0.12 {}
C {lab_pin.sym} -180 -30 0 1 {name=l21 lab=set_n}
C {lab_pin.sym} -220 0 0 0 {name=l22 lab=reset_n}
C {lab_pin.sym} -180 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -180 0 0 1 {name=l24 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N7 model=pmos_rvt nfin=1}
T {one fin, as N4} 240 35 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=reset_n}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=set_n}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vdd}
C {pfet.sym} -500 0 0 0 {name=N8 model=pmos_rvt nfin=1}
T {one fin, precharge has the whole low phase} -460 35 0 0 0.12 0.12 {}
C {lab_pin.sym} -480 -30 0 1 {name=l29 lab=set_n}
C {lab_pin.sym} -520 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -480 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -480 0 0 1 {name=l32 lab=vdd}
C {pfet.sym} 500 0 0 0 {name=N9 model=pmos_rvt nfin=1}
T {one fin, precharge has the whole low phase} 540 35 0 0 0.12 0.12 {}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=reset_n}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=vdd}
C {pfet.sym} 0 300 0 0 {name=N10 model=pmos_rvt nfin=1}
T {one fin, evens the pair drains while they precharge} 40 335 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=pair_d}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=pair_db}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=vdd}
C {pfet.sym} -500 300 0 0 {name=N11 model=pmos_rvt nfin=1}
T {one fin, the pair drains have the whole low phase to reach vdd} -460 335 0 0 0.12 0.12 {}
C {lab_pin.sym} -480 270 0 1 {name=l41 lab=pair_d}
C {lab_pin.sym} -520 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -480 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -480 300 0 1 {name=l44 lab=vdd}
C {pfet.sym} 500 300 0 0 {name=N12 model=pmos_rvt nfin=1}
T {one fin, as N11} 540 335 0 0 0.12 0.12 {}
C {lab_pin.sym} 520 270 0 1 {name=l45 lab=pair_db}
C {lab_pin.sym} 480 300 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 520 330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l48 lab=vdd}
C {pfet.sym} 900 -300 0 0 {name=N13 model=pmos_rvt nfin=2}
T {nfin 2 drives the second inverter quickly once set_n falls} 940 -265 0 0 0.12 0.12 {}
C {lab_pin.sym} 920 -330 0 1 {name=l49 lab=set}
C {lab_pin.sym} 880 -300 0 0 {name=l50 lab=set_n}
C {lab_pin.sym} 920 -270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l52 lab=vdd}
C {nfet.sym} 900 -100 0 0 {name=N14 model=nmos_rvt nfin=2}
T {nfin 2, as N13} 940 -65 0 0 0.12 0.12 {}
C {lab_pin.sym} 920 -130 0 1 {name=l53 lab=set}
C {lab_pin.sym} 880 -100 0 0 {name=l54 lab=set_n}
C {lab_pin.sym} 920 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l56 lab=vss}
C {pfet.sym} 1300 -300 0 0 {name=N15 model=pmos_rvt nfin=2}
T {nfin 2, as N13} 1340 -265 0 0 0.12 0.12 {}
C {lab_pin.sym} 1320 -330 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 1280 -300 0 0 {name=l58 lab=reset_n}
C {lab_pin.sym} 1320 -270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l60 lab=vdd}
C {nfet.sym} 1300 -100 0 0 {name=N16 model=nmos_rvt nfin=2}
T {nfin 2, as N13} 1340 -65 0 0 0.12 0.12 {}
C {lab_pin.sym} 1320 -130 0 1 {name=l61 lab=reset}
C {lab_pin.sym} 1280 -100 0 0 {name=l62 lab=reset_n}
C {lab_pin.sym} 1320 -70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l64 lab=vss}
C {pfet.sym} 900 100 0 0 {name=N17 model=pmos_rvt nfin=1}
T {one fin, set_b only returns high during precharge} 940 135 0 0 0.12 0.12 {}
C {lab_pin.sym} 920 70 0 1 {name=l65 lab=set_b}
C {lab_pin.sym} 880 100 0 0 {name=l66 lab=set}
C {lab_pin.sym} 920 130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l68 lab=vdd}
C {nfet.sym} 900 300 0 0 {name=N18 model=nmos_rvt nfin=2}
T {nfin 2 pulls set_b down fast, which flips the latch} 940 335 0 0 0.12 0.12 {}
C {lab_pin.sym} 920 270 0 1 {name=l69 lab=set_b}
C {lab_pin.sym} 880 300 0 0 {name=l70 lab=set}
C {lab_pin.sym} 920 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l72 lab=vss}
C {pfet.sym} 1300 100 0 0 {name=N19 model=pmos_rvt nfin=1}
T {one fin, as N17} 1340 135 0 0 0.12 0.12 {}
C {lab_pin.sym} 1320 70 0 1 {name=l73 lab=reset_b}
C {lab_pin.sym} 1280 100 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 1320 130 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1300 300 0 0 {name=N20 model=nmos_rvt nfin=2}
T {nfin 2, as N18} 1340 335 0 0 0.12 0.12 {}
C {lab_pin.sym} 1320 270 0 1 {name=l77 lab=reset_b}
C {lab_pin.sym} 1280 300 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 1320 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l80 lab=vss}
C {pfet.sym} 1900 -300 0 0 {name=N21 model=pmos_rvt nfin=2}
T {nfin 2 so a late set_b still flips the latch before precharge} 1940 -265 0 0 0.12 0.12 {}
C {lab_pin.sym} 1920 -330 0 1 {name=l81 lab=q}
C {lab_pin.sym} 1880 -300 0 0 {name=l82 lab=set_b}
C {lab_pin.sym} 1920 -270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l84 lab=vdd}
C {pfet.sym} 2100 -300 0 0 {name=N22 model=pmos_rvt nfin=1}
T {minimum, it only holds the state} 2140 -265 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 -330 0 1 {name=l85 lab=q}
C {lab_pin.sym} 2080 -300 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 2120 -270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2120 -300 0 1 {name=l88 lab=vdd}
C {nfet.sym} 2100 -100 0 0 {name=N23 model=nmos_rvt nfin=1}
T {minimum, holds q low through precharge} 2140 -65 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 -130 0 1 {name=l89 lab=q}
C {lab_pin.sym} 2080 -100 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 2120 -70 0 1 {name=l91 lab=stack_q}
C {lab_pin.sym} 2120 -100 0 1 {name=l92 lab=vss}
C {nfet.sym} 2100 100 0 0 {name=N24 model=nmos_rvt nfin=1}
T {minimum, keeps the load on set_b small} 2140 135 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 70 0 1 {name=l93 lab=stack_q}
C {lab_pin.sym} 2080 100 0 0 {name=l94 lab=set_b}
C {lab_pin.sym} 2120 130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l96 lab=vss}
C {pfet.sym} 2500 -300 0 0 {name=N25 model=pmos_rvt nfin=2}
T {nfin 2, as N21} 2540 -265 0 0 0.12 0.12 {}
C {lab_pin.sym} 2520 -330 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 2480 -300 0 0 {name=l98 lab=reset_b}
C {lab_pin.sym} 2520 -270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l100 lab=vdd}
C {pfet.sym} 2700 -300 0 0 {name=N26 model=pmos_rvt nfin=1}
T {minimum, as N22} 2740 -265 0 0 0.12 0.12 {}
C {lab_pin.sym} 2720 -330 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 2680 -300 0 0 {name=l102 lab=q}
C {lab_pin.sym} 2720 -270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2720 -300 0 1 {name=l104 lab=vdd}
C {nfet.sym} 2700 -100 0 0 {name=N27 model=nmos_rvt nfin=1}
T {minimum, as N23} 2740 -65 0 0 0.12 0.12 {}
C {lab_pin.sym} 2720 -130 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 2680 -100 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2720 -70 0 1 {name=l107 lab=stack_qb}
C {lab_pin.sym} 2720 -100 0 1 {name=l108 lab=vss}
C {nfet.sym} 2700 100 0 0 {name=N28 model=nmos_rvt nfin=1}
T {minimum, as N24} 2740 135 0 0 0.12 0.12 {}
C {lab_pin.sym} 2720 70 0 1 {name=l109 lab=stack_qb}
C {lab_pin.sym} 2680 100 0 0 {name=l110 lab=reset_b}
C {lab_pin.sym} 2720 130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l112 lab=vss}
T {Precharge the pair drains to vdd. Equalized only, they began each evaluation a fraction of a millivolt apart, set by the last decision, and the flop alternated within about 0.04 ps of its balance.} -700 450 0 0 0.15 0.15 {}
T {Drive the latch through two inverters, never from set_n and reset_n. A latch gate on a sense node loads it differently with q high or low, while each inverter starts every evaluation in the same state.} 900 450 0 0 0.15 0.15 {}
C {wirecap.sym} -700 800 0 0 {name=C1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -700 770 0 1 {name=l113 lab=tail}
C {lab_pin.sym} -700 830 0 1 {name=l114 lab=vss}
C {wirecap.sym} -580 800 0 0 {name=C2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -580 770 0 1 {name=l115 lab=pair_d}
C {lab_pin.sym} -580 830 0 1 {name=l116 lab=vss}
C {wirecap.sym} -460 800 0 0 {name=C3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -460 770 0 1 {name=l117 lab=pair_db}
C {lab_pin.sym} -460 830 0 1 {name=l118 lab=vss}
C {wirecap.sym} -340 800 0 0 {name=C4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -340 770 0 1 {name=l119 lab=set_n}
C {lab_pin.sym} -340 830 0 1 {name=l120 lab=vss}
C {wirecap.sym} -220 800 0 0 {name=C5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -220 770 0 1 {name=l121 lab=reset_n}
C {lab_pin.sym} -220 830 0 1 {name=l122 lab=vss}
C {wirecap.sym} -100 800 0 0 {name=C6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} -100 770 0 1 {name=l123 lab=set}
C {lab_pin.sym} -100 830 0 1 {name=l124 lab=vss}
C {wirecap.sym} 20 800 0 0 {name=C7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 20 770 0 1 {name=l125 lab=reset}
C {lab_pin.sym} 20 830 0 1 {name=l126 lab=vss}
C {wirecap.sym} 140 800 0 0 {name=C8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 770 0 1 {name=l127 lab=set_b}
C {lab_pin.sym} 140 830 0 1 {name=l128 lab=vss}
C {wirecap.sym} 260 800 0 0 {name=C9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 260 770 0 1 {name=l129 lab=reset_b}
C {lab_pin.sym} 260 830 0 1 {name=l130 lab=vss}
C {wirecap.sym} 380 800 0 0 {name=C10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 380 770 0 1 {name=l131 lab=stack_q}
C {lab_pin.sym} 380 830 0 1 {name=l132 lab=vss}
C {wirecap.sym} 500 800 0 0 {name=C11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 500 770 0 1 {name=l133 lab=stack_qb}
C {lab_pin.sym} 500 830 0 1 {name=l134 lab=vss}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -1000 -260 0 0 {name=p2 lab=d}
C {ipin.sym} -1000 -220 0 0 {name=p3 lab=db}
C {opin.sym} 3100 -180 0 0 {name=p4 lab=q}
C {opin.sym} 3100 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} 3100 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 3100 -60 0 0 {name=p7 lab=vss}
T {N2 repeated, each copy draws its own offset} 3120 -60 0 0 0.12 0.12 {}
C {nfet.sym} 3120 0 0 0 {name=N2_1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3140 -30 0 1 {name=l135 lab=pair_d}
C {lab_pin.sym} 3100 0 0 0 {name=l136 lab=d}
C {lab_pin.sym} 3140 30 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 3140 0 0 1 {name=l138 lab=vss}
T {N3 repeated, each copy draws its own offset} 3120 240 0 0 0.12 0.12 {}
C {nfet.sym} 3120 300 0 0 {name=N3_1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3140 270 0 1 {name=l139 lab=pair_db}
C {lab_pin.sym} 3100 300 0 0 {name=l140 lab=db}
C {lab_pin.sym} 3140 330 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 3140 300 0 1 {name=l142 lab=vss}
