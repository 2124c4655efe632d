v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt nfin=1}
T {5 one-fin copies, light load on lout, same input as the shaper} 60 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddl}
C {nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt nfin=1}
T {matches N1, 5 copies} 60 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {pfet.sym} 400 -100 0 0 {name=N3 model=pmos_rvt nfin=5}
T {4 copies of 5 fins, fanout of four into about 10 fF, D2 near 20 ps} 460 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=vddl}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vddl}
C {nfet.sym} 400 100 0 0 {name=N4 model=nmos_rvt nfin=5}
T {matches N3, 4 copies} 460 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
C {wirecap.sym} 700 0 0 0 {name=C1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 -30 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 700 30 0 1 {name=l18 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -440 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vss}
T {N1 repeated, each copy draws its own offset} 3120 -60 0 0 0.12 0.12 {}
C {pfet.sym} 3120 0 0 0 {name=N1_1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3140 -30 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 3100 0 0 0 {name=l20 lab=in}
C {lab_pin.sym} 3140 30 0 1 {name=l21 lab=vddl}
C {lab_pin.sym} 3140 0 0 1 {name=l22 lab=vddl}
C {pfet.sym} 3240 0 0 0 {name=N1_2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3260 -30 0 1 {name=l23 lab=mid}
C {lab_pin.sym} 3220 0 0 0 {name=l24 lab=in}
C {lab_pin.sym} 3260 30 0 1 {name=l25 lab=vddl}
C {lab_pin.sym} 3260 0 0 1 {name=l26 lab=vddl}
C {pfet.sym} 3360 0 0 0 {name=N1_3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3380 -30 0 1 {name=l27 lab=mid}
C {lab_pin.sym} 3340 0 0 0 {name=l28 lab=in}
C {lab_pin.sym} 3380 30 0 1 {name=l29 lab=vddl}
C {lab_pin.sym} 3380 0 0 1 {name=l30 lab=vddl}
C {pfet.sym} 3480 0 0 0 {name=N1_4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3500 -30 0 1 {name=l31 lab=mid}
C {lab_pin.sym} 3460 0 0 0 {name=l32 lab=in}
C {lab_pin.sym} 3500 30 0 1 {name=l33 lab=vddl}
C {lab_pin.sym} 3500 0 0 1 {name=l34 lab=vddl}
T {N2 repeated, each copy draws its own offset} 3120 240 0 0 0.12 0.12 {}
C {nfet.sym} 3120 300 0 0 {name=N2_1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3140 270 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 3100 300 0 0 {name=l36 lab=in}
C {lab_pin.sym} 3140 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3140 300 0 1 {name=l38 lab=vss}
C {nfet.sym} 3240 300 0 0 {name=N2_2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3260 270 0 1 {name=l39 lab=mid}
C {lab_pin.sym} 3220 300 0 0 {name=l40 lab=in}
C {lab_pin.sym} 3260 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3260 300 0 1 {name=l42 lab=vss}
C {nfet.sym} 3360 300 0 0 {name=N2_3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3380 270 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 3340 300 0 0 {name=l44 lab=in}
C {lab_pin.sym} 3380 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3380 300 0 1 {name=l46 lab=vss}
C {nfet.sym} 3480 300 0 0 {name=N2_4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3500 270 0 1 {name=l47 lab=mid}
C {lab_pin.sym} 3460 300 0 0 {name=l48 lab=in}
C {lab_pin.sym} 3500 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 3500 300 0 1 {name=l50 lab=vss}
T {N3 repeated, each copy draws its own offset} 3120 540 0 0 0.12 0.12 {}
C {pfet.sym} 3120 600 0 0 {name=N3_1 model=pmos_rvt nfin=5}
C {lab_pin.sym} 3140 570 0 1 {name=l51 lab=out}
C {lab_pin.sym} 3100 600 0 0 {name=l52 lab=mid}
C {lab_pin.sym} 3140 630 0 1 {name=l53 lab=vddl}
C {lab_pin.sym} 3140 600 0 1 {name=l54 lab=vddl}
C {pfet.sym} 3240 600 0 0 {name=N3_2 model=pmos_rvt nfin=5}
C {lab_pin.sym} 3260 570 0 1 {name=l55 lab=out}
C {lab_pin.sym} 3220 600 0 0 {name=l56 lab=mid}
C {lab_pin.sym} 3260 630 0 1 {name=l57 lab=vddl}
C {lab_pin.sym} 3260 600 0 1 {name=l58 lab=vddl}
C {pfet.sym} 3360 600 0 0 {name=N3_3 model=pmos_rvt nfin=5}
C {lab_pin.sym} 3380 570 0 1 {name=l59 lab=out}
C {lab_pin.sym} 3340 600 0 0 {name=l60 lab=mid}
C {lab_pin.sym} 3380 630 0 1 {name=l61 lab=vddl}
C {lab_pin.sym} 3380 600 0 1 {name=l62 lab=vddl}
T {N4 repeated, each copy draws its own offset} 3120 840 0 0 0.12 0.12 {}
C {nfet.sym} 3120 900 0 0 {name=N4_1 model=nmos_rvt nfin=5}
C {lab_pin.sym} 3140 870 0 1 {name=l63 lab=out}
C {lab_pin.sym} 3100 900 0 0 {name=l64 lab=mid}
C {lab_pin.sym} 3140 930 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 3140 900 0 1 {name=l66 lab=vss}
C {nfet.sym} 3240 900 0 0 {name=N4_2 model=nmos_rvt nfin=5}
C {lab_pin.sym} 3260 870 0 1 {name=l67 lab=out}
C {lab_pin.sym} 3220 900 0 0 {name=l68 lab=mid}
C {lab_pin.sym} 3260 930 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3260 900 0 1 {name=l70 lab=vss}
C {nfet.sym} 3360 900 0 0 {name=N4_3 model=nmos_rvt nfin=5}
C {lab_pin.sym} 3380 870 0 1 {name=l71 lab=out}
C {lab_pin.sym} 3340 900 0 0 {name=l72 lab=mid}
C {lab_pin.sym} 3380 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3380 900 0 1 {name=l74 lab=vss}
