v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Measure control} -400 -760 0 0 0.5 0.5 {}
T {reference inverters} -40 -600 0 0 0.3 0.3 {}
C {pfet.sym} 0 -380 0 0 {name=N1 model=pmos_rvt nfin=3}
T {3 fins, as N7, so the ref and start paths match} 110 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=ref_b}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -220 0 0 {name=N2 model=nmos_rvt nfin=3}
T {3 fins, as N1} 110 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=ref_b}
C {lab_pin.sym} -20 -220 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=N3 model=pmos_rvt nfin=2}
T {2 fins, dummy gate that loads ref as N11 loads start} 110 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=N4 model=nmos_rvt nfin=2}
T {2 fins, dummy gate, as N12} 110 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
C {pfet.sym} 0 260 0 0 {name=N5 model=pmos_rvt nfin=2}
T {2 fins, drives the stop and ready gates, four stages from ref} 110 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=ref_d}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ref_c_b}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 420 0 0 {name=N6 model=nmos_rvt nfin=2}
T {2 fins, as N5} 110 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=ref_d}
C {lab_pin.sym} -20 420 0 0 {name=l22 lab=ref_c_b}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l24 lab=vss}
T {start inverters} 660 -600 0 0 0.3 0.3 {}
T {start_e drives only the ready latch, so its fall reaches ready early.} 660 -565 0 0 0.15 0.15 {}
T {start_b, start_c_b and start_d carry the loads of ref_b, ref_c_b and ref_d.} 660 -543 0 0 0.15 0.15 {}
C {pfet.sym} 700 -380 0 0 {name=N7 model=pmos_rvt nfin=3}
T {3 fins, as N1, so the go and stop paths match} 810 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 -410 0 1 {name=l25 lab=start_b}
C {lab_pin.sym} 680 -380 0 0 {name=l26 lab=start}
C {lab_pin.sym} 720 -350 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -380 0 1 {name=l28 lab=vdd}
C {nfet.sym} 700 -220 0 0 {name=N8 model=nmos_rvt nfin=3}
T {3 fins, as N7} 810 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 -250 0 1 {name=l29 lab=start_b}
C {lab_pin.sym} 680 -220 0 0 {name=l30 lab=start}
C {lab_pin.sym} 720 -190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -220 0 1 {name=l32 lab=vss}
C {pfet.sym} 700 -60 0 0 {name=N9 model=pmos_rvt nfin=2}
T {2 fins, as N5, four stages from start} 810 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 -90 0 1 {name=l33 lab=start_d}
C {lab_pin.sym} 680 -60 0 0 {name=l34 lab=start_c_b}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 -60 0 1 {name=l36 lab=vdd}
C {nfet.sym} 700 100 0 0 {name=N10 model=nmos_rvt nfin=2}
T {2 fins, as N9} 810 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 70 0 1 {name=l37 lab=start_d}
C {lab_pin.sym} 680 100 0 0 {name=l38 lab=start_c_b}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=vss}
C {pfet.sym} 700 260 0 0 {name=N11 model=pmos_rvt nfin=2}
T {2 fins, sets ready three stages ahead of start_d} 810 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 230 0 1 {name=l41 lab=start_e}
C {lab_pin.sym} 680 260 0 0 {name=l42 lab=start}
C {lab_pin.sym} 720 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 720 260 0 1 {name=l44 lab=vdd}
C {nfet.sym} 700 420 0 0 {name=N12 model=nmos_rvt nfin=2}
T {2 fins, as N11} 810 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 390 0 1 {name=l45 lab=start_e}
C {lab_pin.sym} 680 420 0 0 {name=l46 lab=start}
C {lab_pin.sym} 720 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 420 0 1 {name=l48 lab=vss}
C {pfet.sym} 700 580 0 0 {name=N13 model=pmos_rvt nfin=4}
T {gate load equal to N32 on ref_d} 810 570 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 550 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 580 0 0 {name=l50 lab=start_d}
C {lab_pin.sym} 720 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 580 0 1 {name=l52 lab=vdd}
C {nfet.sym} 700 740 0 0 {name=N14 model=nmos_rvt nfin=1}
T {gate load equal to N37 on ref_d} 810 730 0 0 0.12 0.12 {}
C {lab_pin.sym} 720 710 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 680 740 0 0 {name=l54 lab=start_d}
C {lab_pin.sym} 720 770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 740 0 1 {name=l56 lab=vss}
T {armed latch} 1360 -600 0 0 0.3 0.3 {}
T {armed sets only while start is low, so a start pulse} 1360 -565 0 0 0.15 0.15 {}
T {already high when arm rises is skipped.} 1360 -543 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -380 0 0 {name=N15 model=pmos_rvt nfin=2}
T {2 fins, switches once a measurement} 1510 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 -410 0 1 {name=l57 lab=armed_b}
C {lab_pin.sym} 1380 -380 0 0 {name=l58 lab=arm}
C {lab_pin.sym} 1420 -350 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 -380 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1400 -220 0 0 {name=N16 model=pmos_rvt nfin=2}
T {2 fins, as N15} 1510 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 -250 0 1 {name=l61 lab=armed_up}
C {lab_pin.sym} 1380 -220 0 0 {name=l62 lab=start_b}
C {lab_pin.sym} 1420 -190 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 -220 0 1 {name=l64 lab=vdd}
C {pfet.sym} 1400 -60 0 0 {name=N17 model=pmos_rvt nfin=2}
T {2 fins, as N15} 1510 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 -90 0 1 {name=l65 lab=armed_b}
C {lab_pin.sym} 1380 -60 0 0 {name=l66 lab=armed}
C {lab_pin.sym} 1420 -30 0 1 {name=l67 lab=armed_up}
C {lab_pin.sym} 1420 -60 0 1 {name=l68 lab=vdd}
C {nfet.sym} 1400 100 0 0 {name=N18 model=nmos_rvt nfin=2}
T {2 fins, as N15} 1510 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 70 0 1 {name=l69 lab=armed_b}
C {lab_pin.sym} 1380 100 0 0 {name=l70 lab=start_b}
C {lab_pin.sym} 1420 130 0 1 {name=l71 lab=armed_dn}
C {lab_pin.sym} 1420 100 0 1 {name=l72 lab=vss}
C {nfet.sym} 1400 260 0 0 {name=N19 model=nmos_rvt nfin=2}
T {2 fins, as N15} 1510 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 230 0 1 {name=l73 lab=armed_b}
C {lab_pin.sym} 1380 260 0 0 {name=l74 lab=armed}
C {lab_pin.sym} 1420 290 0 1 {name=l75 lab=armed_dn}
C {lab_pin.sym} 1420 260 0 1 {name=l76 lab=vss}
C {nfet.sym} 1400 420 0 0 {name=N20 model=nmos_rvt nfin=2}
T {2 fins, as N15} 1510 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 390 0 1 {name=l77 lab=armed_dn}
C {lab_pin.sym} 1380 420 0 0 {name=l78 lab=arm}
C {lab_pin.sym} 1420 450 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 420 0 1 {name=l80 lab=vss}
C {pfet.sym} 1400 580 0 0 {name=N21 model=pmos_rvt nfin=1}
T {one fin, settles long before the start edge} 1510 570 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 550 0 1 {name=l81 lab=armed}
C {lab_pin.sym} 1380 580 0 0 {name=l82 lab=armed_b}
C {lab_pin.sym} 1420 610 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 580 0 1 {name=l84 lab=vdd}
C {nfet.sym} 1400 740 0 0 {name=N22 model=nmos_rvt nfin=1}
T {one fin, as N21} 1510 730 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 710 0 1 {name=l85 lab=armed}
C {lab_pin.sym} 1380 740 0 0 {name=l86 lab=armed_b}
C {lab_pin.sym} 1420 770 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1420 740 0 1 {name=l88 lab=vss}
T {go latch} 2060 -600 0 0 0.3 0.3 {}
C {pfet.sym} 2100 -380 0 0 {name=N23 model=pmos_rvt nfin=2}
T {2 fins, reset only} 2210 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 -410 0 1 {name=l89 lab=go_b}
C {lab_pin.sym} 2080 -380 0 0 {name=l90 lab=armed}
C {lab_pin.sym} 2120 -350 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 -380 0 1 {name=l92 lab=vdd}
C {pfet.sym} 2100 -220 0 0 {name=N24 model=pmos_rvt nfin=2}
T {2 fins, reset only} 2210 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 -250 0 1 {name=l93 lab=go_up}
C {lab_pin.sym} 2080 -220 0 0 {name=l94 lab=go}
C {lab_pin.sym} 2120 -190 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 -220 0 1 {name=l96 lab=vdd}
C {pfet.sym} 2100 -60 0 0 {name=N25 model=pmos_rvt nfin=2}
T {2 fins, reset only} 2210 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 -90 0 1 {name=l97 lab=go_b}
C {lab_pin.sym} 2080 -60 0 0 {name=l98 lab=start_d}
C {lab_pin.sym} 2120 -30 0 1 {name=l99 lab=go_up}
C {lab_pin.sym} 2120 -60 0 1 {name=l100 lab=vdd}
C {nfet.sym} 2100 100 0 0 {name=N26 model=nmos_rvt nfin=2}
T {2 fins, start_d to go_b is on the measured path} 2210 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 70 0 1 {name=l101 lab=go_b}
C {lab_pin.sym} 2080 100 0 0 {name=l102 lab=start_d}
C {lab_pin.sym} 2120 130 0 1 {name=l103 lab=go_dn}
C {lab_pin.sym} 2120 100 0 1 {name=l104 lab=vss}
C {nfet.sym} 2100 260 0 0 {name=N27 model=nmos_rvt nfin=2}
T {2 fins, holds go} 2210 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 230 0 1 {name=l105 lab=go_b}
C {lab_pin.sym} 2080 260 0 0 {name=l106 lab=go}
C {lab_pin.sym} 2120 290 0 1 {name=l107 lab=go_dn}
C {lab_pin.sym} 2120 260 0 1 {name=l108 lab=vss}
C {nfet.sym} 2100 420 0 0 {name=N28 model=nmos_rvt nfin=2}
T {2 fins, in series with N26} 2210 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 390 0 1 {name=l109 lab=go_dn}
C {lab_pin.sym} 2080 420 0 0 {name=l110 lab=armed}
C {lab_pin.sym} 2120 450 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l112 lab=vss}
C {pfet.sym} 2100 580 0 0 {name=N29 model=pmos_rvt nfin=2}
T {2 fins, drives the array's go input} 2210 570 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 550 0 1 {name=l113 lab=go}
C {lab_pin.sym} 2080 580 0 0 {name=l114 lab=go_b}
C {lab_pin.sym} 2120 610 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2120 580 0 1 {name=l116 lab=vdd}
C {nfet.sym} 2100 740 0 0 {name=N30 model=nmos_rvt nfin=2}
T {2 fins, as N29} 2210 730 0 0 0.12 0.12 {}
C {lab_pin.sym} 2120 710 0 1 {name=l117 lab=go}
C {lab_pin.sym} 2080 740 0 0 {name=l118 lab=go_b}
C {lab_pin.sym} 2120 770 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 740 0 1 {name=l120 lab=vss}
T {ready latch} 2760 -600 0 0 0.3 0.3 {}
T {ready sets once start has risen while ref_d is still low,} 2760 -565 0 0 0.15 0.15 {}
T {so stop takes the first ref edge after start. start_e reaches} 2760 -543 0 0 0.15 0.15 {}
T {ready three stages ahead of ref_d, so an edge at zero lead is} 2760 -521 0 0 0.15 0.15 {}
T {taken on its own timing and counts 0. An edge 2.5 ps ahead of start} 2760 -499 0 0 0.15 0.15 {}
T {is taken too and counts 0 (5 ps at ss with doubled wires), which} 2760 -477 0 0 0.15 0.15 {}
T {fine code 4 of the load covers.} 2760 -455 0 0 0.15 0.15 {}
C {pfet.sym} 2800 -380 0 0 {name=N31 model=pmos_rvt nfin=4}
T {4 fins, a short set time narrows the band of intervals read on the next ref edge} 2910 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 -410 0 1 {name=l121 lab=ready_up}
C {lab_pin.sym} 2780 -380 0 0 {name=l122 lab=armed_b}
C {lab_pin.sym} 2820 -350 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2820 -380 0 1 {name=l124 lab=vdd}
C {pfet.sym} 2800 -220 0 0 {name=N32 model=pmos_rvt nfin=4}
T {4 fins, as N31} 2910 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 -250 0 1 {name=l125 lab=ready_mid}
C {lab_pin.sym} 2780 -220 0 0 {name=l126 lab=ref_d}
C {lab_pin.sym} 2820 -190 0 1 {name=l127 lab=ready_up}
C {lab_pin.sym} 2820 -220 0 1 {name=l128 lab=vdd}
C {pfet.sym} 2800 -60 0 0 {name=N33 model=pmos_rvt nfin=4}
T {4 fins, as N31, switches last so it sits at the output} 2910 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 -90 0 1 {name=l129 lab=ready}
C {lab_pin.sym} 2780 -60 0 0 {name=l130 lab=start_e}
C {lab_pin.sym} 2820 -30 0 1 {name=l131 lab=ready_mid}
C {lab_pin.sym} 2820 -60 0 1 {name=l132 lab=vdd}
C {pfet.sym} 2800 100 0 0 {name=N34 model=pmos_rvt nfin=1}
T {one fin, only needed when ref stays high over the start pulse, and light on go_b} 2910 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 70 0 1 {name=l133 lab=ready}
C {lab_pin.sym} 2780 100 0 0 {name=l134 lab=go_b}
C {lab_pin.sym} 2820 130 0 1 {name=l135 lab=ready_mid}
C {lab_pin.sym} 2820 100 0 1 {name=l136 lab=vdd}
C {pfet.sym} 2800 260 0 0 {name=N35 model=pmos_rvt nfin=4}
T {4 fins, completes the set} 2910 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 230 0 1 {name=l137 lab=ready}
C {lab_pin.sym} 2780 260 0 0 {name=l138 lab=ready_b}
C {lab_pin.sym} 2820 290 0 1 {name=l139 lab=ready_up}
C {lab_pin.sym} 2820 260 0 1 {name=l140 lab=vdd}
C {nfet.sym} 2800 420 0 0 {name=N36 model=nmos_rvt nfin=1}
T {one fin, reset only} 2910 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 390 0 1 {name=l141 lab=ready}
C {lab_pin.sym} 2780 420 0 0 {name=l142 lab=armed_b}
C {lab_pin.sym} 2820 450 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2820 420 0 1 {name=l144 lab=vss}
C {nfet.sym} 2800 580 0 0 {name=N37 model=nmos_rvt nfin=1}
T {one fin, fights the set as little as possible} 2910 570 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 550 0 1 {name=l145 lab=ready}
C {lab_pin.sym} 2780 580 0 0 {name=l146 lab=ref_d}
C {lab_pin.sym} 2820 610 0 1 {name=l147 lab=ready_dn}
C {lab_pin.sym} 2820 580 0 1 {name=l148 lab=vss}
C {nfet.sym} 2800 740 0 0 {name=N38 model=nmos_rvt nfin=1}
T {one fin, as N37} 2910 730 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 710 0 1 {name=l149 lab=ready}
C {lab_pin.sym} 2780 740 0 0 {name=l150 lab=start_e}
C {lab_pin.sym} 2820 770 0 1 {name=l151 lab=ready_sn}
C {lab_pin.sym} 2820 740 0 1 {name=l152 lab=vss}
C {nfet.sym} 2800 900 0 0 {name=N39 model=nmos_rvt nfin=1}
T {one fin, as N37} 2910 890 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 870 0 1 {name=l153 lab=ready_sn}
C {lab_pin.sym} 2780 900 0 0 {name=l154 lab=go_b}
C {lab_pin.sym} 2820 930 0 1 {name=l155 lab=ready_dn}
C {lab_pin.sym} 2820 900 0 1 {name=l156 lab=vss}
C {nfet.sym} 2800 1060 0 0 {name=N40 model=nmos_rvt nfin=1}
T {one fin, as N37} 2910 1050 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 1030 0 1 {name=l157 lab=ready_dn}
C {lab_pin.sym} 2780 1060 0 0 {name=l158 lab=ready_b}
C {lab_pin.sym} 2820 1090 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2820 1060 0 1 {name=l160 lab=vss}
C {pfet.sym} 2800 1220 0 0 {name=N41 model=pmos_rvt nfin=1}
T {one fin, feedback only} 2910 1210 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 1190 0 1 {name=l161 lab=ready_b}
C {lab_pin.sym} 2780 1220 0 0 {name=l162 lab=ready}
C {lab_pin.sym} 2820 1250 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2820 1220 0 1 {name=l164 lab=vdd}
C {nfet.sym} 2800 1380 0 0 {name=N42 model=nmos_rvt nfin=1}
T {one fin, feedback only} 2910 1370 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 1350 0 1 {name=l165 lab=ready_b}
C {lab_pin.sym} 2780 1380 0 0 {name=l166 lab=ready}
C {lab_pin.sym} 2820 1410 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2820 1380 0 1 {name=l168 lab=vss}
T {stop latch} 3460 -600 0 0 0.3 0.3 {}
C {pfet.sym} 3500 -380 0 0 {name=N43 model=pmos_rvt nfin=2}
T {2 fins, as the go latch} 3610 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 -410 0 1 {name=l169 lab=stop_b}
C {lab_pin.sym} 3480 -380 0 0 {name=l170 lab=ready}
C {lab_pin.sym} 3520 -350 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3520 -380 0 1 {name=l172 lab=vdd}
C {pfet.sym} 3500 -220 0 0 {name=N44 model=pmos_rvt nfin=2}
T {2 fins, as the go latch} 3610 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 -250 0 1 {name=l173 lab=stop_up}
C {lab_pin.sym} 3480 -220 0 0 {name=l174 lab=stop}
C {lab_pin.sym} 3520 -190 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 3520 -220 0 1 {name=l176 lab=vdd}
C {pfet.sym} 3500 -60 0 0 {name=N45 model=pmos_rvt nfin=2}
T {2 fins, as the go latch} 3610 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 -90 0 1 {name=l177 lab=stop_b}
C {lab_pin.sym} 3480 -60 0 0 {name=l178 lab=ref_d}
C {lab_pin.sym} 3520 -30 0 1 {name=l179 lab=stop_up}
C {lab_pin.sym} 3520 -60 0 1 {name=l180 lab=vdd}
C {nfet.sym} 3500 100 0 0 {name=N46 model=nmos_rvt nfin=2}
T {2 fins, ref_d to stop_b is on the measured path} 3610 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 70 0 1 {name=l181 lab=stop_b}
C {lab_pin.sym} 3480 100 0 0 {name=l182 lab=ref_d}
C {lab_pin.sym} 3520 130 0 1 {name=l183 lab=stop_dn}
C {lab_pin.sym} 3520 100 0 1 {name=l184 lab=vss}
C {nfet.sym} 3500 260 0 0 {name=N47 model=nmos_rvt nfin=2}
T {2 fins, holds stop} 3610 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 230 0 1 {name=l185 lab=stop_b}
C {lab_pin.sym} 3480 260 0 0 {name=l186 lab=stop}
C {lab_pin.sym} 3520 290 0 1 {name=l187 lab=stop_dn}
C {lab_pin.sym} 3520 260 0 1 {name=l188 lab=vss}
C {nfet.sym} 3500 420 0 0 {name=N48 model=nmos_rvt nfin=2}
T {2 fins, in series with N46} 3610 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 390 0 1 {name=l189 lab=stop_dn}
C {lab_pin.sym} 3480 420 0 0 {name=l190 lab=ready}
C {lab_pin.sym} 3520 450 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3520 420 0 1 {name=l192 lab=vss}
C {pfet.sym} 3500 580 0 0 {name=N49 model=pmos_rvt nfin=2}
T {2 fins, as N29} 3610 570 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 550 0 1 {name=l193 lab=stop}
C {lab_pin.sym} 3480 580 0 0 {name=l194 lab=stop_b}
C {lab_pin.sym} 3520 610 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 3520 580 0 1 {name=l196 lab=vdd}
C {nfet.sym} 3500 740 0 0 {name=N50 model=nmos_rvt nfin=2}
T {2 fins, as N29} 3610 730 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 710 0 1 {name=l197 lab=stop}
C {lab_pin.sym} 3480 740 0 0 {name=l198 lab=stop_b}
C {lab_pin.sym} 3520 770 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3520 740 0 1 {name=l200 lab=vss}
T {stop path stages} 4160 -600 0 0 0.3 0.3 {}
T {Two stages more on each matched path give ready time to set} 4160 -565 0 0 0.15 0.15 {}
T {before ref_d rises, so a ref edge at zero lead stops the array.} 4160 -543 0 0 0.15 0.15 {}
C {pfet.sym} 4200 -380 0 0 {name=N51 model=pmos_rvt nfin=2}
T {2 fins, as N5} 4310 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 4220 -410 0 1 {name=l245 lab=ref_c}
C {lab_pin.sym} 4180 -380 0 0 {name=l246 lab=ref_b}
C {lab_pin.sym} 4220 -350 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 4220 -380 0 1 {name=l248 lab=vdd}
C {nfet.sym} 4200 -220 0 0 {name=N52 model=nmos_rvt nfin=2}
T {2 fins, as N5} 4310 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 4220 -250 0 1 {name=l249 lab=ref_c}
C {lab_pin.sym} 4180 -220 0 0 {name=l250 lab=ref_b}
C {lab_pin.sym} 4220 -190 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 4220 -220 0 1 {name=l252 lab=vss}
C {pfet.sym} 4200 -60 0 0 {name=N53 model=pmos_rvt nfin=2}
T {2 fins, as N5} 4310 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 4220 -90 0 1 {name=l253 lab=ref_c_b}
C {lab_pin.sym} 4180 -60 0 0 {name=l254 lab=ref_c}
C {lab_pin.sym} 4220 -30 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 4220 -60 0 1 {name=l256 lab=vdd}
C {nfet.sym} 4200 100 0 0 {name=N54 model=nmos_rvt nfin=2}
T {2 fins, as N5} 4310 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 4220 70 0 1 {name=l257 lab=ref_c_b}
C {lab_pin.sym} 4180 100 0 0 {name=l258 lab=ref_c}
C {lab_pin.sym} 4220 130 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 4220 100 0 1 {name=l260 lab=vss}
C {pfet.sym} 4200 260 0 0 {name=N59 model=pmos_rvt nfin=2}
T {2 fins, dummy gate that loads ref_b as N16 loads start_b} 4310 250 0 0 0.12 0.12 {}
C {lab_pin.sym} 4220 230 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 4180 260 0 0 {name=l262 lab=ref_b}
C {lab_pin.sym} 4220 290 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 4220 260 0 1 {name=l264 lab=vdd}
C {nfet.sym} 4200 420 0 0 {name=N60 model=nmos_rvt nfin=2}
T {2 fins, dummy gate, as N18} 4310 410 0 0 0.12 0.12 {}
C {lab_pin.sym} 4220 390 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 4180 420 0 0 {name=l266 lab=ref_b}
C {lab_pin.sym} 4220 450 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 4220 420 0 1 {name=l268 lab=vss}
T {start path stages} 4860 -600 0 0 0.3 0.3 {}
C {pfet.sym} 4900 -380 0 0 {name=N55 model=pmos_rvt nfin=2}
T {2 fins, as N51} 5010 -390 0 0 0.12 0.12 {}
C {lab_pin.sym} 4920 -410 0 1 {name=l269 lab=start_c}
C {lab_pin.sym} 4880 -380 0 0 {name=l270 lab=start_b}
C {lab_pin.sym} 4920 -350 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 4920 -380 0 1 {name=l272 lab=vdd}
C {nfet.sym} 4900 -220 0 0 {name=N56 model=nmos_rvt nfin=2}
T {2 fins, as N52} 5010 -230 0 0 0.12 0.12 {}
C {lab_pin.sym} 4920 -250 0 1 {name=l273 lab=start_c}
C {lab_pin.sym} 4880 -220 0 0 {name=l274 lab=start_b}
C {lab_pin.sym} 4920 -190 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 4920 -220 0 1 {name=l276 lab=vss}
C {pfet.sym} 4900 -60 0 0 {name=N57 model=pmos_rvt nfin=2}
T {2 fins, as N53} 5010 -70 0 0 0.12 0.12 {}
C {lab_pin.sym} 4920 -90 0 1 {name=l277 lab=start_c_b}
C {lab_pin.sym} 4880 -60 0 0 {name=l278 lab=start_c}
C {lab_pin.sym} 4920 -30 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 4920 -60 0 1 {name=l280 lab=vdd}
C {nfet.sym} 4900 100 0 0 {name=N58 model=nmos_rvt nfin=2}
T {2 fins, as N54} 5010 90 0 0 0.12 0.12 {}
C {lab_pin.sym} 4920 70 0 1 {name=l281 lab=start_c_b}
C {lab_pin.sym} 4880 100 0 0 {name=l282 lab=start_c}
C {lab_pin.sym} 4920 130 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 4920 100 0 1 {name=l284 lab=vss}
T {wire loads} -40 1700 0 0 0.3 0.3 {}
C {wirecap.sym} 0 1820 0 0 {name=C1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1790 0 1 {name=l201 lab=ref_b}
C {lab_pin.sym} 0 1850 0 1 {name=l202 lab=vss}
C {wirecap.sym} 400 1820 0 0 {name=C3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1790 0 1 {name=l205 lab=ref_d}
C {lab_pin.sym} 400 1850 0 1 {name=l206 lab=vss}
C {wirecap.sym} 600 1820 0 0 {name=C4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1790 0 1 {name=l207 lab=start_b}
C {lab_pin.sym} 600 1850 0 1 {name=l208 lab=vss}
C {wirecap.sym} 800 1820 0 0 {name=C5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 1790 0 1 {name=l209 lab=start_d}
C {lab_pin.sym} 800 1850 0 1 {name=l210 lab=vss}
C {wirecap.sym} 1000 1820 0 0 {name=C6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 1790 0 1 {name=l211 lab=start_e}
C {lab_pin.sym} 1000 1850 0 1 {name=l212 lab=vss}
C {wirecap.sym} 1200 1820 0 0 {name=C7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1790 0 1 {name=l213 lab=armed_b}
C {lab_pin.sym} 1200 1850 0 1 {name=l214 lab=vss}
C {wirecap.sym} 1400 1820 0 0 {name=C8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 1790 0 1 {name=l215 lab=armed_up}
C {lab_pin.sym} 1400 1850 0 1 {name=l216 lab=vss}
C {wirecap.sym} 1600 1820 0 0 {name=C9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1600 1790 0 1 {name=l217 lab=armed_dn}
C {lab_pin.sym} 1600 1850 0 1 {name=l218 lab=vss}
C {wirecap.sym} 1800 1820 0 0 {name=C10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1800 1790 0 1 {name=l219 lab=armed}
C {lab_pin.sym} 1800 1850 0 1 {name=l220 lab=vss}
C {wirecap.sym} 2000 1820 0 0 {name=C11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2000 1790 0 1 {name=l221 lab=go_b}
C {lab_pin.sym} 2000 1850 0 1 {name=l222 lab=vss}
C {wirecap.sym} 0 1980 0 0 {name=C12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1950 0 1 {name=l223 lab=go_up}
C {lab_pin.sym} 0 2010 0 1 {name=l224 lab=vss}
C {wirecap.sym} 200 1980 0 0 {name=C13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 1950 0 1 {name=l225 lab=go_dn}
C {lab_pin.sym} 200 2010 0 1 {name=l226 lab=vss}
C {wirecap.sym} 400 1980 0 0 {name=C14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1950 0 1 {name=l227 lab=ready_up}
C {lab_pin.sym} 400 2010 0 1 {name=l228 lab=vss}
C {wirecap.sym} 600 1980 0 0 {name=C15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1950 0 1 {name=l229 lab=ready_mid}
C {lab_pin.sym} 600 2010 0 1 {name=l230 lab=vss}
C {wirecap.sym} 800 1980 0 0 {name=C16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 1950 0 1 {name=l231 lab=ready}
C {lab_pin.sym} 800 2010 0 1 {name=l232 lab=vss}
C {wirecap.sym} 1000 1980 0 0 {name=C17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 1950 0 1 {name=l233 lab=ready_sn}
C {lab_pin.sym} 1000 2010 0 1 {name=l234 lab=vss}
C {wirecap.sym} 1200 1980 0 0 {name=C18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1950 0 1 {name=l235 lab=ready_dn}
C {lab_pin.sym} 1200 2010 0 1 {name=l236 lab=vss}
C {wirecap.sym} 1400 1980 0 0 {name=C19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 1950 0 1 {name=l237 lab=ready_b}
C {lab_pin.sym} 1400 2010 0 1 {name=l238 lab=vss}
C {wirecap.sym} 1600 1980 0 0 {name=C20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1600 1950 0 1 {name=l239 lab=stop_b}
C {lab_pin.sym} 1600 2010 0 1 {name=l240 lab=vss}
C {wirecap.sym} 1800 1980 0 0 {name=C21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1800 1950 0 1 {name=l241 lab=stop_up}
C {lab_pin.sym} 1800 2010 0 1 {name=l242 lab=vss}
C {wirecap.sym} 2000 1980 0 0 {name=C22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2000 1950 0 1 {name=l243 lab=stop_dn}
C {lab_pin.sym} 2000 2010 0 1 {name=l244 lab=vss}
C {wirecap.sym} 2200 1980 0 0 {name=C23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2200 1950 0 1 {name=l285 lab=ref_c}
C {lab_pin.sym} 2200 2010 0 1 {name=l286 lab=vss}
C {wirecap.sym} 2400 1980 0 0 {name=C24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2400 1950 0 1 {name=l287 lab=ref_c_b}
C {lab_pin.sym} 2400 2010 0 1 {name=l288 lab=vss}
C {wirecap.sym} 2600 1980 0 0 {name=C25 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2600 1950 0 1 {name=l289 lab=start_c}
C {lab_pin.sym} 2600 2010 0 1 {name=l290 lab=vss}
C {wirecap.sym} 2800 1980 0 0 {name=C26 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2800 1950 0 1 {name=l291 lab=start_c_b}
C {lab_pin.sym} 2800 2010 0 1 {name=l292 lab=vss}
C {ipin.sym} -700 -380 0 0 {name=p1 lab=arm}
C {ipin.sym} -700 -320 0 0 {name=p2 lab=start}
C {ipin.sym} -700 -260 0 0 {name=p3 lab=ref}
C {opin.sym} -500 -140 0 0 {name=p5 lab=go}
C {opin.sym} -500 -80 0 0 {name=p6 lab=stop}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p8 lab=vss}
