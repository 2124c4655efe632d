v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine delay line} -400 -900 0 0 0.5 0.5 {}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=in}
C {opin.sym} -400 -740 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -700 0 0 {name=p3 lab=fine_th0}
C {ipin.sym} -400 -660 0 0 {name=p4 lab=fine_th1}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=fine_th2}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=fine_th3}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=fine_th4}
C {ipin.sym} -400 -500 0 0 {name=p8 lab=fine_th5}
C {ipin.sym} -400 -460 0 0 {name=p9 lab=fine_th6}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=fine_th7}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=trim0}
C {ipin.sym} -400 -340 0 0 {name=p12 lab=trim1}
C {ipin.sym} -400 -300 0 0 {name=p13 lab=trim2}
C {iopin.sym} -400 -260 0 0 {name=p14 lab=vddl}
C {iopin.sym} -400 -220 0 0 {name=p15 lab=vss}
T {latch clock} 0 -900 0 0 0.3 0.3 {}
C {pfet.sym} 0 -780 0 0 {name=N1 model=pmos_rvt nfin=1}
T {1 fin, the latch clock adds little to the load on in} 60 -790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -810 0 1 {name=l1 lab=sample}
C {lab_pin.sym} -20 -780 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -750 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 -780 0 1 {name=l4 lab=vddl}
C {nfet.sym} 0 -660 0 0 {name=N2 model=nmos_rvt nfin=1}
T {1 fin, as its PMOS} 60 -670 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -690 0 1 {name=l5 lab=sample}
C {lab_pin.sym} -20 -660 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -630 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -660 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 -520 0 0 {name=N3 model=pmos_rvt nfin=1}
T {1 fin, drives the eight latch PMOS gates} 60 -530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -550 0 1 {name=l9 lab=sample_b}
C {lab_pin.sym} -20 -520 0 0 {name=l10 lab=sample}
C {lab_pin.sym} 20 -490 0 1 {name=l11 lab=vddl}
C {lab_pin.sym} 20 -520 0 1 {name=l12 lab=vddl}
C {nfet.sym} 0 -400 0 0 {name=N4 model=nmos_rvt nfin=1}
T {1 fin, as its PMOS} 60 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -430 0 1 {name=l13 lab=sample_b}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=sample}
C {lab_pin.sym} 20 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l16 lab=vss}
T {The latches are open while in is low and close as a rising edge enters. A code change within about 20 ps of that edge can still reach it.} 0 -330 0 0 0.15 0.15 {}
C {wirecap.sym} 300 -700 0 0 {name=C1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 300 -730 0 1 {name=l17 lab=sample}
C {lab_pin.sym} 300 -670 0 1 {name=l18 lab=vss}
C {wirecap.sym} 300 -460 0 0 {name=C2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 300 -490 0 1 {name=l19 lab=sample_b}
C {lab_pin.sym} 300 -430 0 1 {name=l20 lab=vss}
T {driver} 0 -200 0 0 0.3 0.3 {}
C {pfet.sym} 0 -80 0 0 {name=N5 model=pmos_rvt nfin=10}
T {10 fins, lifts the ramp to vddl within half a period with every unit on at trim 0 and ss} 60 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -110 0 1 {name=l341 lab=ramp}
C {lab_pin.sym} -20 -80 0 0 {name=l342 lab=in}
C {lab_pin.sym} 20 -50 0 1 {name=l343 lab=vddl}
C {lab_pin.sym} 20 -80 0 1 {name=l344 lab=vddl}
C {nfet.sym} 0 60 0 0 {name=N6 model=nmos_rvt nfin=1}
T {1 fin each, four repeated devices give one coarse step of span at trim 4 and halve the spread of the span under mismatch} 60 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 1 {name=l345 lab=ramp}
C {lab_pin.sym} -20 60 0 0 {name=l346 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l348 lab=vss}
C {nfet.sym} 240 60 0 0 {name=N7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 260 30 0 1 {name=l349 lab=ramp}
C {lab_pin.sym} 220 60 0 0 {name=l350 lab=in}
C {lab_pin.sym} 260 90 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 260 60 0 1 {name=l352 lab=vss}
C {nfet.sym} 0 200 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l353 lab=ramp}
C {lab_pin.sym} -20 200 0 0 {name=l354 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l356 lab=vss}
C {nfet.sym} 240 200 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 260 170 0 1 {name=l357 lab=ramp}
C {lab_pin.sym} 220 200 0 0 {name=l358 lab=in}
C {lab_pin.sym} 260 230 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l360 lab=vss}
C {wirecap.sym} 500 60 0 0 {name=C3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 500 30 0 1 {name=l53 lab=ramp}
C {lab_pin.sym} 500 90 0 1 {name=l54 lab=vss}
T {The driver is not trimmed, so the delay at fine code 0 stays put while calibration runs.} 0 300 0 0 0.15 0.15 {}
T {trim rails} 0 1100 0 0 0.3 0.3 {}
T {A soft rail follows the plates and hides their load, so each rail NMOS has four fins for every capacitor fin of one unit.} 0 1140 0 0 0.15 0.15 {}
C {pfet.sym} 0 1260 0 0 {name=N10 model=pmos_rvt nfin=1}
T {1 fin, a fan-out of six into the rail driver, so the rail settles within a quarter period at ss} 60 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1230 0 1 {name=l361 lab=trim_b0}
C {lab_pin.sym} -20 1260 0 0 {name=l362 lab=trim0}
C {lab_pin.sym} 20 1290 0 1 {name=l363 lab=vddl}
C {lab_pin.sym} 20 1260 0 1 {name=l364 lab=vddl}
C {nfet.sym} 0 1400 0 0 {name=N11 model=nmos_rvt nfin=1}
T {1 fin, as its PMOS} 60 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 1 {name=l365 lab=trim_b0}
C {lab_pin.sym} -20 1400 0 0 {name=l366 lab=trim0}
C {lab_pin.sym} 20 1430 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l368 lab=vss}
C {pfet.sym} 360 1260 0 0 {name=N12 model=pmos_rvt nfin=4}
T {4 fins, its capacitors are off while the rail is high and draw little} 420 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1230 0 1 {name=l369 lab=trim_rail0}
C {lab_pin.sym} 340 1260 0 0 {name=l370 lab=trim_b0}
C {lab_pin.sym} 380 1290 0 1 {name=l371 lab=vddl}
C {lab_pin.sym} 380 1260 0 1 {name=l372 lab=vddl}
C {nfet.sym} 360 1400 0 0 {name=N71 model=nmos_rvt nfin=8}
T {8 fins, four for each of the unit's 2 capacitor fins on this rail} 420 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1370 0 1 {name=l373 lab=trim_rail0}
C {lab_pin.sym} 340 1400 0 0 {name=l374 lab=trim_b0}
C {lab_pin.sym} 380 1430 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l376 lab=vss}
C {wirecap.sym} 0 1540 0 0 {name=C31 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1510 0 1 {name=l377 lab=trim_b0}
C {lab_pin.sym} 0 1570 0 1 {name=l378 lab=vss}
C {wirecap.sym} 360 1540 0 0 {name=C32 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 360 1510 0 1 {name=l379 lab=trim_rail0}
C {lab_pin.sym} 360 1570 0 1 {name=l380 lab=vss}
C {pfet.sym} 720 1260 0 0 {name=N72 model=pmos_rvt nfin=2}
T {2 fins, a fan-out of six into the rail driver} 780 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1230 0 1 {name=l381 lab=trim_b1}
C {lab_pin.sym} 700 1260 0 0 {name=l382 lab=trim1}
C {lab_pin.sym} 740 1290 0 1 {name=l383 lab=vddl}
C {lab_pin.sym} 740 1260 0 1 {name=l384 lab=vddl}
C {nfet.sym} 720 1400 0 0 {name=N73 model=nmos_rvt nfin=2}
T {2 fins, as its PMOS} 780 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1370 0 1 {name=l385 lab=trim_b1}
C {lab_pin.sym} 700 1400 0 0 {name=l386 lab=trim1}
C {lab_pin.sym} 740 1430 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l388 lab=vss}
C {pfet.sym} 1080 1260 0 0 {name=N74 model=pmos_rvt nfin=8}
T {8 fins, its capacitors are off while the rail is high and draw little} 1140 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1230 0 1 {name=l389 lab=trim_rail1}
C {lab_pin.sym} 1060 1260 0 0 {name=l390 lab=trim_b1}
C {lab_pin.sym} 1100 1290 0 1 {name=l391 lab=vddl}
C {lab_pin.sym} 1100 1260 0 1 {name=l392 lab=vddl}
C {nfet.sym} 1080 1400 0 0 {name=N75 model=nmos_rvt nfin=16}
T {16 fins, four for each of the unit's 4 capacitor fins on this rail} 1140 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1370 0 1 {name=l393 lab=trim_rail1}
C {lab_pin.sym} 1060 1400 0 0 {name=l394 lab=trim_b1}
C {lab_pin.sym} 1100 1430 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 1100 1400 0 1 {name=l396 lab=vss}
C {wirecap.sym} 720 1540 0 0 {name=C33 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 720 1510 0 1 {name=l397 lab=trim_b1}
C {lab_pin.sym} 720 1570 0 1 {name=l398 lab=vss}
C {wirecap.sym} 1080 1540 0 0 {name=C34 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1080 1510 0 1 {name=l399 lab=trim_rail1}
C {lab_pin.sym} 1080 1570 0 1 {name=l400 lab=vss}
C {pfet.sym} 1440 1260 0 0 {name=N76 model=pmos_rvt nfin=4}
T {4 fins, a fan-out of six into the rail driver} 1500 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1230 0 1 {name=l401 lab=trim_b2}
C {lab_pin.sym} 1420 1260 0 0 {name=l402 lab=trim2}
C {lab_pin.sym} 1460 1290 0 1 {name=l403 lab=vddl}
C {lab_pin.sym} 1460 1260 0 1 {name=l404 lab=vddl}
C {nfet.sym} 1440 1400 0 0 {name=N77 model=nmos_rvt nfin=4}
T {4 fins, as its PMOS} 1500 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1370 0 1 {name=l405 lab=trim_b2}
C {lab_pin.sym} 1420 1400 0 0 {name=l406 lab=trim2}
C {lab_pin.sym} 1460 1430 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1460 1400 0 1 {name=l408 lab=vss}
C {pfet.sym} 1800 1260 0 0 {name=N78 model=pmos_rvt nfin=16}
T {16 fins, its capacitors are off while the rail is high and draw little} 1860 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1230 0 1 {name=l409 lab=trim_rail2}
C {lab_pin.sym} 1780 1260 0 0 {name=l410 lab=trim_b2}
C {lab_pin.sym} 1820 1290 0 1 {name=l411 lab=vddl}
C {lab_pin.sym} 1820 1260 0 1 {name=l412 lab=vddl}
C {nfet.sym} 1800 1400 0 0 {name=N79 model=nmos_rvt nfin=32}
T {32 fins, four for each of the unit's 8 capacitor fins on this rail} 1860 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1370 0 1 {name=l413 lab=trim_rail2}
C {lab_pin.sym} 1780 1400 0 0 {name=l414 lab=trim_b2}
C {lab_pin.sym} 1820 1430 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l416 lab=vss}
C {wirecap.sym} 1440 1540 0 0 {name=C35 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1440 1510 0 1 {name=l417 lab=trim_b2}
C {lab_pin.sym} 1440 1570 0 1 {name=l418 lab=vss}
C {wirecap.sym} 1800 1540 0 0 {name=C36 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1800 1510 0 1 {name=l419 lab=trim_rail2}
C {lab_pin.sym} 1800 1570 0 1 {name=l420 lab=vss}
T {Note that trim sets the unit load. The capacitors on a rail at vss stay inverted while the plate falls, and those on a rail at vddl stay off, so a higher trim code takes load off every unit and shortens the span. An off unit's plate stays at vddl, so trim does not move the delay at fine code 0.} 900 880 0 0 0.15 0.15 {}
T {restoring stage} 0 700 0 0 0.3 0.3 {}
C {pfet.sym} 0 820 0 0 {name=N13 model=pmos_rvt nfin=8}
T {8 fins, drives outbuf, the replica shaper and 1 fF of wire} 60 810 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 790 0 1 {name=l61 lab=out}
C {lab_pin.sym} -20 820 0 0 {name=l62 lab=ramp}
C {lab_pin.sym} 20 850 0 1 {name=l63 lab=vddl}
C {lab_pin.sym} 20 820 0 1 {name=l64 lab=vddl}
C {nfet.sym} 0 960 0 0 {name=N14 model=nmos_rvt nfin=6}
T {6 fins, an NMOS fin drives a little more than a PMOS fin} 60 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=out}
C {lab_pin.sym} -20 960 0 0 {name=l66 lab=ramp}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l68 lab=vss}
T {switched units} 900 -900 0 0 0.3 0.3 {}
T {Units 1 to 7 repeat unit 0. The clamp holds an off plate at vddl. A floating plate stalls the operating point at ff and -40 C, and a plate held high takes no charge from the ramp when its unit turns on while in is low.} 900 -860 0 0 0.15 0.15 {}
T {unit 0} 900 -800 0 0 0.25 0.25 {}
C {nfet.sym} 900 -700 0 0 {name=N15 model=nmos_rvt nfin=1}
T {1 fin, only charges the latch node} 960 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -730 0 1 {name=l69 lab=latched0}
C {lab_pin.sym} 880 -700 0 0 {name=l70 lab=sample}
C {lab_pin.sym} 920 -670 0 1 {name=l71 lab=fine_th0}
C {lab_pin.sym} 920 -700 0 1 {name=l72 lab=vss}
C {pfet.sym} 900 -580 0 0 {name=N16 model=pmos_rvt nfin=1}
T {1 fin, passes a full high} 960 -590 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -610 0 1 {name=l73 lab=latched0}
C {lab_pin.sym} 880 -580 0 0 {name=l74 lab=sample_b}
C {lab_pin.sym} 920 -550 0 1 {name=l75 lab=fine_th0}
C {lab_pin.sym} 920 -580 0 1 {name=l76 lab=vddl}
C {pfet.sym} 900 -440 0 0 {name=N17 model=pmos_rvt nfin=1}
T {1 fin, drives one switch gate} 960 -450 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -470 0 1 {name=l77 lab=latched_b0}
C {lab_pin.sym} 880 -440 0 0 {name=l78 lab=latched0}
C {lab_pin.sym} 920 -410 0 1 {name=l79 lab=vddl}
C {lab_pin.sym} 920 -440 0 1 {name=l80 lab=vddl}
C {nfet.sym} 900 -320 0 0 {name=N18 model=nmos_rvt nfin=1}
T {1 fin, as its PMOS} 960 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -350 0 1 {name=l81 lab=latched_b0}
C {lab_pin.sym} 880 -320 0 0 {name=l82 lab=latched0}
C {lab_pin.sym} 920 -290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 -320 0 1 {name=l84 lab=vss}
C {pfet.sym} 900 -180 0 0 {name=N19 model=pmos_rvt nfin=2}
T {2 fins, switch RC well under the ramp time} 960 -190 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -210 0 1 {name=l85 lab=plate0}
C {lab_pin.sym} 880 -180 0 0 {name=l86 lab=latched_b0}
C {lab_pin.sym} 920 -150 0 1 {name=l87 lab=ramp}
C {lab_pin.sym} 920 -180 0 1 {name=l88 lab=vddl}
C {pfet.sym} 900 -40 0 0 {name=N20 model=pmos_rvt nfin=1}
T {1 fin, the clamp only holds a static level} 960 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -70 0 1 {name=l89 lab=plate0}
C {lab_pin.sym} 880 -40 0 0 {name=l90 lab=latched0}
C {lab_pin.sym} 920 -10 0 1 {name=l91 lab=vddl}
C {lab_pin.sym} 920 -40 0 1 {name=l92 lab=vddl}
C {nfet.sym} 900 100 0 0 {name=N21 model=nmos_rvt nfin=2}
T {2 fins on trim_rail0, one trim step of load on each unit} 960 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 70 0 1 {name=l421 lab=trim_rail0}
C {lab_pin.sym} 880 100 0 0 {name=l422 lab=plate0}
C {lab_pin.sym} 920 130 0 1 {name=l423 lab=trim_rail0}
C {lab_pin.sym} 920 100 0 1 {name=l424 lab=vss}
C {nfet.sym} 900 620 0 0 {name=N80 model=nmos_rvt nfin=4}
T {4 fins on trim_rail1, two trim steps} 960 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 590 0 1 {name=l425 lab=trim_rail1}
C {lab_pin.sym} 880 620 0 0 {name=l426 lab=plate0}
C {lab_pin.sym} 920 650 0 1 {name=l427 lab=trim_rail1}
C {lab_pin.sym} 920 620 0 1 {name=l428 lab=vss}
C {nfet.sym} 900 760 0 0 {name=N81 model=nmos_rvt nfin=8}
T {8 fins on trim_rail2, four trim steps} 960 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 730 0 1 {name=l429 lab=trim_rail2}
C {lab_pin.sym} 880 760 0 0 {name=l430 lab=plate0}
C {lab_pin.sym} 920 790 0 1 {name=l431 lab=trim_rail2}
C {lab_pin.sym} 920 760 0 1 {name=l432 lab=vss}
C {wirecap.sym} 1100 220 0 0 {name=C7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1100 190 0 1 {name=l97 lab=latched0}
C {lab_pin.sym} 1100 250 0 1 {name=l98 lab=vss}
C {wirecap.sym} 1100 340 0 0 {name=C8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1100 310 0 1 {name=l99 lab=latched_b0}
C {lab_pin.sym} 1100 370 0 1 {name=l100 lab=vss}
C {wirecap.sym} 1100 460 0 0 {name=C9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1100 430 0 1 {name=l101 lab=plate0}
C {lab_pin.sym} 1100 490 0 1 {name=l102 lab=vss}
T {unit 1} 1260 -800 0 0 0.25 0.25 {}
C {nfet.sym} 1260 -700 0 0 {name=N22 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 -730 0 1 {name=l103 lab=latched1}
C {lab_pin.sym} 1240 -700 0 0 {name=l104 lab=sample}
C {lab_pin.sym} 1280 -670 0 1 {name=l105 lab=fine_th1}
C {lab_pin.sym} 1280 -700 0 1 {name=l106 lab=vss}
C {pfet.sym} 1260 -580 0 0 {name=N23 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 -610 0 1 {name=l107 lab=latched1}
C {lab_pin.sym} 1240 -580 0 0 {name=l108 lab=sample_b}
C {lab_pin.sym} 1280 -550 0 1 {name=l109 lab=fine_th1}
C {lab_pin.sym} 1280 -580 0 1 {name=l110 lab=vddl}
C {pfet.sym} 1260 -440 0 0 {name=N24 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 -470 0 1 {name=l111 lab=latched_b1}
C {lab_pin.sym} 1240 -440 0 0 {name=l112 lab=latched1}
C {lab_pin.sym} 1280 -410 0 1 {name=l113 lab=vddl}
C {lab_pin.sym} 1280 -440 0 1 {name=l114 lab=vddl}
C {nfet.sym} 1260 -320 0 0 {name=N25 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1280 -350 0 1 {name=l115 lab=latched_b1}
C {lab_pin.sym} 1240 -320 0 0 {name=l116 lab=latched1}
C {lab_pin.sym} 1280 -290 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1280 -320 0 1 {name=l118 lab=vss}
C {pfet.sym} 1260 -180 0 0 {name=N26 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1280 -210 0 1 {name=l119 lab=plate1}
C {lab_pin.sym} 1240 -180 0 0 {name=l120 lab=latched_b1}
C {lab_pin.sym} 1280 -150 0 1 {name=l121 lab=ramp}
C {lab_pin.sym} 1280 -180 0 1 {name=l122 lab=vddl}
C {pfet.sym} 1260 -40 0 0 {name=N27 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 -70 0 1 {name=l123 lab=plate1}
C {lab_pin.sym} 1240 -40 0 0 {name=l124 lab=latched1}
C {lab_pin.sym} 1280 -10 0 1 {name=l125 lab=vddl}
C {lab_pin.sym} 1280 -40 0 1 {name=l126 lab=vddl}
C {nfet.sym} 1260 100 0 0 {name=N28 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 70 0 1 {name=l433 lab=trim_rail0}
C {lab_pin.sym} 1240 100 0 0 {name=l434 lab=plate1}
C {lab_pin.sym} 1280 130 0 1 {name=l435 lab=trim_rail0}
C {lab_pin.sym} 1280 100 0 1 {name=l436 lab=vss}
C {nfet.sym} 1260 620 0 0 {name=N82 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1280 590 0 1 {name=l437 lab=trim_rail1}
C {lab_pin.sym} 1240 620 0 0 {name=l438 lab=plate1}
C {lab_pin.sym} 1280 650 0 1 {name=l439 lab=trim_rail1}
C {lab_pin.sym} 1280 620 0 1 {name=l440 lab=vss}
C {nfet.sym} 1260 760 0 0 {name=N83 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1280 730 0 1 {name=l441 lab=trim_rail2}
C {lab_pin.sym} 1240 760 0 0 {name=l442 lab=plate1}
C {lab_pin.sym} 1280 790 0 1 {name=l443 lab=trim_rail2}
C {lab_pin.sym} 1280 760 0 1 {name=l444 lab=vss}
C {wirecap.sym} 1460 220 0 0 {name=C10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1460 190 0 1 {name=l131 lab=latched1}
C {lab_pin.sym} 1460 250 0 1 {name=l132 lab=vss}
C {wirecap.sym} 1460 340 0 0 {name=C11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1460 310 0 1 {name=l133 lab=latched_b1}
C {lab_pin.sym} 1460 370 0 1 {name=l134 lab=vss}
C {wirecap.sym} 1460 460 0 0 {name=C12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1460 430 0 1 {name=l135 lab=plate1}
C {lab_pin.sym} 1460 490 0 1 {name=l136 lab=vss}
T {unit 2} 1620 -800 0 0 0.25 0.25 {}
C {nfet.sym} 1620 -700 0 0 {name=N29 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1640 -730 0 1 {name=l137 lab=latched2}
C {lab_pin.sym} 1600 -700 0 0 {name=l138 lab=sample}
C {lab_pin.sym} 1640 -670 0 1 {name=l139 lab=fine_th2}
C {lab_pin.sym} 1640 -700 0 1 {name=l140 lab=vss}
C {pfet.sym} 1620 -580 0 0 {name=N30 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1640 -610 0 1 {name=l141 lab=latched2}
C {lab_pin.sym} 1600 -580 0 0 {name=l142 lab=sample_b}
C {lab_pin.sym} 1640 -550 0 1 {name=l143 lab=fine_th2}
C {lab_pin.sym} 1640 -580 0 1 {name=l144 lab=vddl}
C {pfet.sym} 1620 -440 0 0 {name=N31 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1640 -470 0 1 {name=l145 lab=latched_b2}
C {lab_pin.sym} 1600 -440 0 0 {name=l146 lab=latched2}
C {lab_pin.sym} 1640 -410 0 1 {name=l147 lab=vddl}
C {lab_pin.sym} 1640 -440 0 1 {name=l148 lab=vddl}
C {nfet.sym} 1620 -320 0 0 {name=N32 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1640 -350 0 1 {name=l149 lab=latched_b2}
C {lab_pin.sym} 1600 -320 0 0 {name=l150 lab=latched2}
C {lab_pin.sym} 1640 -290 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1640 -320 0 1 {name=l152 lab=vss}
C {pfet.sym} 1620 -180 0 0 {name=N33 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1640 -210 0 1 {name=l153 lab=plate2}
C {lab_pin.sym} 1600 -180 0 0 {name=l154 lab=latched_b2}
C {lab_pin.sym} 1640 -150 0 1 {name=l155 lab=ramp}
C {lab_pin.sym} 1640 -180 0 1 {name=l156 lab=vddl}
C {pfet.sym} 1620 -40 0 0 {name=N34 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1640 -70 0 1 {name=l157 lab=plate2}
C {lab_pin.sym} 1600 -40 0 0 {name=l158 lab=latched2}
C {lab_pin.sym} 1640 -10 0 1 {name=l159 lab=vddl}
C {lab_pin.sym} 1640 -40 0 1 {name=l160 lab=vddl}
C {nfet.sym} 1620 100 0 0 {name=N35 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1640 70 0 1 {name=l445 lab=trim_rail0}
C {lab_pin.sym} 1600 100 0 0 {name=l446 lab=plate2}
C {lab_pin.sym} 1640 130 0 1 {name=l447 lab=trim_rail0}
C {lab_pin.sym} 1640 100 0 1 {name=l448 lab=vss}
C {nfet.sym} 1620 620 0 0 {name=N84 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1640 590 0 1 {name=l449 lab=trim_rail1}
C {lab_pin.sym} 1600 620 0 0 {name=l450 lab=plate2}
C {lab_pin.sym} 1640 650 0 1 {name=l451 lab=trim_rail1}
C {lab_pin.sym} 1640 620 0 1 {name=l452 lab=vss}
C {nfet.sym} 1620 760 0 0 {name=N85 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1640 730 0 1 {name=l453 lab=trim_rail2}
C {lab_pin.sym} 1600 760 0 0 {name=l454 lab=plate2}
C {lab_pin.sym} 1640 790 0 1 {name=l455 lab=trim_rail2}
C {lab_pin.sym} 1640 760 0 1 {name=l456 lab=vss}
C {wirecap.sym} 1820 220 0 0 {name=C13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1820 190 0 1 {name=l165 lab=latched2}
C {lab_pin.sym} 1820 250 0 1 {name=l166 lab=vss}
C {wirecap.sym} 1820 340 0 0 {name=C14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1820 310 0 1 {name=l167 lab=latched_b2}
C {lab_pin.sym} 1820 370 0 1 {name=l168 lab=vss}
C {wirecap.sym} 1820 460 0 0 {name=C15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1820 430 0 1 {name=l169 lab=plate2}
C {lab_pin.sym} 1820 490 0 1 {name=l170 lab=vss}
T {unit 3} 1980 -800 0 0 0.25 0.25 {}
C {nfet.sym} 1980 -700 0 0 {name=N36 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 -730 0 1 {name=l171 lab=latched3}
C {lab_pin.sym} 1960 -700 0 0 {name=l172 lab=sample}
C {lab_pin.sym} 2000 -670 0 1 {name=l173 lab=fine_th3}
C {lab_pin.sym} 2000 -700 0 1 {name=l174 lab=vss}
C {pfet.sym} 1980 -580 0 0 {name=N37 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2000 -610 0 1 {name=l175 lab=latched3}
C {lab_pin.sym} 1960 -580 0 0 {name=l176 lab=sample_b}
C {lab_pin.sym} 2000 -550 0 1 {name=l177 lab=fine_th3}
C {lab_pin.sym} 2000 -580 0 1 {name=l178 lab=vddl}
C {pfet.sym} 1980 -440 0 0 {name=N38 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2000 -470 0 1 {name=l179 lab=latched_b3}
C {lab_pin.sym} 1960 -440 0 0 {name=l180 lab=latched3}
C {lab_pin.sym} 2000 -410 0 1 {name=l181 lab=vddl}
C {lab_pin.sym} 2000 -440 0 1 {name=l182 lab=vddl}
C {nfet.sym} 1980 -320 0 0 {name=N39 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 -350 0 1 {name=l183 lab=latched_b3}
C {lab_pin.sym} 1960 -320 0 0 {name=l184 lab=latched3}
C {lab_pin.sym} 2000 -290 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2000 -320 0 1 {name=l186 lab=vss}
C {pfet.sym} 1980 -180 0 0 {name=N40 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2000 -210 0 1 {name=l187 lab=plate3}
C {lab_pin.sym} 1960 -180 0 0 {name=l188 lab=latched_b3}
C {lab_pin.sym} 2000 -150 0 1 {name=l189 lab=ramp}
C {lab_pin.sym} 2000 -180 0 1 {name=l190 lab=vddl}
C {pfet.sym} 1980 -40 0 0 {name=N41 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2000 -70 0 1 {name=l191 lab=plate3}
C {lab_pin.sym} 1960 -40 0 0 {name=l192 lab=latched3}
C {lab_pin.sym} 2000 -10 0 1 {name=l193 lab=vddl}
C {lab_pin.sym} 2000 -40 0 1 {name=l194 lab=vddl}
C {nfet.sym} 1980 100 0 0 {name=N42 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2000 70 0 1 {name=l457 lab=trim_rail0}
C {lab_pin.sym} 1960 100 0 0 {name=l458 lab=plate3}
C {lab_pin.sym} 2000 130 0 1 {name=l459 lab=trim_rail0}
C {lab_pin.sym} 2000 100 0 1 {name=l460 lab=vss}
C {nfet.sym} 1980 620 0 0 {name=N86 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2000 590 0 1 {name=l461 lab=trim_rail1}
C {lab_pin.sym} 1960 620 0 0 {name=l462 lab=plate3}
C {lab_pin.sym} 2000 650 0 1 {name=l463 lab=trim_rail1}
C {lab_pin.sym} 2000 620 0 1 {name=l464 lab=vss}
C {nfet.sym} 1980 760 0 0 {name=N87 model=nmos_rvt nfin=8}
C {lab_pin.sym} 2000 730 0 1 {name=l465 lab=trim_rail2}
C {lab_pin.sym} 1960 760 0 0 {name=l466 lab=plate3}
C {lab_pin.sym} 2000 790 0 1 {name=l467 lab=trim_rail2}
C {lab_pin.sym} 2000 760 0 1 {name=l468 lab=vss}
C {wirecap.sym} 2180 220 0 0 {name=C16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2180 190 0 1 {name=l199 lab=latched3}
C {lab_pin.sym} 2180 250 0 1 {name=l200 lab=vss}
C {wirecap.sym} 2180 340 0 0 {name=C17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2180 310 0 1 {name=l201 lab=latched_b3}
C {lab_pin.sym} 2180 370 0 1 {name=l202 lab=vss}
C {wirecap.sym} 2180 460 0 0 {name=C18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2180 430 0 1 {name=l203 lab=plate3}
C {lab_pin.sym} 2180 490 0 1 {name=l204 lab=vss}
T {unit 4} 2340 -800 0 0 0.25 0.25 {}
C {nfet.sym} 2340 -700 0 0 {name=N43 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2360 -730 0 1 {name=l205 lab=latched4}
C {lab_pin.sym} 2320 -700 0 0 {name=l206 lab=sample}
C {lab_pin.sym} 2360 -670 0 1 {name=l207 lab=fine_th4}
C {lab_pin.sym} 2360 -700 0 1 {name=l208 lab=vss}
C {pfet.sym} 2340 -580 0 0 {name=N44 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2360 -610 0 1 {name=l209 lab=latched4}
C {lab_pin.sym} 2320 -580 0 0 {name=l210 lab=sample_b}
C {lab_pin.sym} 2360 -550 0 1 {name=l211 lab=fine_th4}
C {lab_pin.sym} 2360 -580 0 1 {name=l212 lab=vddl}
C {pfet.sym} 2340 -440 0 0 {name=N45 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2360 -470 0 1 {name=l213 lab=latched_b4}
C {lab_pin.sym} 2320 -440 0 0 {name=l214 lab=latched4}
C {lab_pin.sym} 2360 -410 0 1 {name=l215 lab=vddl}
C {lab_pin.sym} 2360 -440 0 1 {name=l216 lab=vddl}
C {nfet.sym} 2340 -320 0 0 {name=N46 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2360 -350 0 1 {name=l217 lab=latched_b4}
C {lab_pin.sym} 2320 -320 0 0 {name=l218 lab=latched4}
C {lab_pin.sym} 2360 -290 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2360 -320 0 1 {name=l220 lab=vss}
C {pfet.sym} 2340 -180 0 0 {name=N47 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2360 -210 0 1 {name=l221 lab=plate4}
C {lab_pin.sym} 2320 -180 0 0 {name=l222 lab=latched_b4}
C {lab_pin.sym} 2360 -150 0 1 {name=l223 lab=ramp}
C {lab_pin.sym} 2360 -180 0 1 {name=l224 lab=vddl}
C {pfet.sym} 2340 -40 0 0 {name=N48 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2360 -70 0 1 {name=l225 lab=plate4}
C {lab_pin.sym} 2320 -40 0 0 {name=l226 lab=latched4}
C {lab_pin.sym} 2360 -10 0 1 {name=l227 lab=vddl}
C {lab_pin.sym} 2360 -40 0 1 {name=l228 lab=vddl}
C {nfet.sym} 2340 100 0 0 {name=N49 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2360 70 0 1 {name=l469 lab=trim_rail0}
C {lab_pin.sym} 2320 100 0 0 {name=l470 lab=plate4}
C {lab_pin.sym} 2360 130 0 1 {name=l471 lab=trim_rail0}
C {lab_pin.sym} 2360 100 0 1 {name=l472 lab=vss}
C {nfet.sym} 2340 620 0 0 {name=N88 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2360 590 0 1 {name=l473 lab=trim_rail1}
C {lab_pin.sym} 2320 620 0 0 {name=l474 lab=plate4}
C {lab_pin.sym} 2360 650 0 1 {name=l475 lab=trim_rail1}
C {lab_pin.sym} 2360 620 0 1 {name=l476 lab=vss}
C {nfet.sym} 2340 760 0 0 {name=N89 model=nmos_rvt nfin=8}
C {lab_pin.sym} 2360 730 0 1 {name=l477 lab=trim_rail2}
C {lab_pin.sym} 2320 760 0 0 {name=l478 lab=plate4}
C {lab_pin.sym} 2360 790 0 1 {name=l479 lab=trim_rail2}
C {lab_pin.sym} 2360 760 0 1 {name=l480 lab=vss}
C {wirecap.sym} 2540 220 0 0 {name=C19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2540 190 0 1 {name=l233 lab=latched4}
C {lab_pin.sym} 2540 250 0 1 {name=l234 lab=vss}
C {wirecap.sym} 2540 340 0 0 {name=C20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2540 310 0 1 {name=l235 lab=latched_b4}
C {lab_pin.sym} 2540 370 0 1 {name=l236 lab=vss}
C {wirecap.sym} 2540 460 0 0 {name=C21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2540 430 0 1 {name=l237 lab=plate4}
C {lab_pin.sym} 2540 490 0 1 {name=l238 lab=vss}
T {unit 5} 2700 -800 0 0 0.25 0.25 {}
C {nfet.sym} 2700 -700 0 0 {name=N50 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2720 -730 0 1 {name=l239 lab=latched5}
C {lab_pin.sym} 2680 -700 0 0 {name=l240 lab=sample}
C {lab_pin.sym} 2720 -670 0 1 {name=l241 lab=fine_th5}
C {lab_pin.sym} 2720 -700 0 1 {name=l242 lab=vss}
C {pfet.sym} 2700 -580 0 0 {name=N51 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2720 -610 0 1 {name=l243 lab=latched5}
C {lab_pin.sym} 2680 -580 0 0 {name=l244 lab=sample_b}
C {lab_pin.sym} 2720 -550 0 1 {name=l245 lab=fine_th5}
C {lab_pin.sym} 2720 -580 0 1 {name=l246 lab=vddl}
C {pfet.sym} 2700 -440 0 0 {name=N52 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2720 -470 0 1 {name=l247 lab=latched_b5}
C {lab_pin.sym} 2680 -440 0 0 {name=l248 lab=latched5}
C {lab_pin.sym} 2720 -410 0 1 {name=l249 lab=vddl}
C {lab_pin.sym} 2720 -440 0 1 {name=l250 lab=vddl}
C {nfet.sym} 2700 -320 0 0 {name=N53 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2720 -350 0 1 {name=l251 lab=latched_b5}
C {lab_pin.sym} 2680 -320 0 0 {name=l252 lab=latched5}
C {lab_pin.sym} 2720 -290 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2720 -320 0 1 {name=l254 lab=vss}
C {pfet.sym} 2700 -180 0 0 {name=N54 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2720 -210 0 1 {name=l255 lab=plate5}
C {lab_pin.sym} 2680 -180 0 0 {name=l256 lab=latched_b5}
C {lab_pin.sym} 2720 -150 0 1 {name=l257 lab=ramp}
C {lab_pin.sym} 2720 -180 0 1 {name=l258 lab=vddl}
C {pfet.sym} 2700 -40 0 0 {name=N55 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2720 -70 0 1 {name=l259 lab=plate5}
C {lab_pin.sym} 2680 -40 0 0 {name=l260 lab=latched5}
C {lab_pin.sym} 2720 -10 0 1 {name=l261 lab=vddl}
C {lab_pin.sym} 2720 -40 0 1 {name=l262 lab=vddl}
C {nfet.sym} 2700 100 0 0 {name=N56 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2720 70 0 1 {name=l481 lab=trim_rail0}
C {lab_pin.sym} 2680 100 0 0 {name=l482 lab=plate5}
C {lab_pin.sym} 2720 130 0 1 {name=l483 lab=trim_rail0}
C {lab_pin.sym} 2720 100 0 1 {name=l484 lab=vss}
C {nfet.sym} 2700 620 0 0 {name=N90 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2720 590 0 1 {name=l485 lab=trim_rail1}
C {lab_pin.sym} 2680 620 0 0 {name=l486 lab=plate5}
C {lab_pin.sym} 2720 650 0 1 {name=l487 lab=trim_rail1}
C {lab_pin.sym} 2720 620 0 1 {name=l488 lab=vss}
C {nfet.sym} 2700 760 0 0 {name=N91 model=nmos_rvt nfin=8}
C {lab_pin.sym} 2720 730 0 1 {name=l489 lab=trim_rail2}
C {lab_pin.sym} 2680 760 0 0 {name=l490 lab=plate5}
C {lab_pin.sym} 2720 790 0 1 {name=l491 lab=trim_rail2}
C {lab_pin.sym} 2720 760 0 1 {name=l492 lab=vss}
C {wirecap.sym} 2900 220 0 0 {name=C22 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2900 190 0 1 {name=l267 lab=latched5}
C {lab_pin.sym} 2900 250 0 1 {name=l268 lab=vss}
C {wirecap.sym} 2900 340 0 0 {name=C23 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2900 310 0 1 {name=l269 lab=latched_b5}
C {lab_pin.sym} 2900 370 0 1 {name=l270 lab=vss}
C {wirecap.sym} 2900 460 0 0 {name=C24 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2900 430 0 1 {name=l271 lab=plate5}
C {lab_pin.sym} 2900 490 0 1 {name=l272 lab=vss}
T {unit 6} 3060 -800 0 0 0.25 0.25 {}
C {nfet.sym} 3060 -700 0 0 {name=N57 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3080 -730 0 1 {name=l273 lab=latched6}
C {lab_pin.sym} 3040 -700 0 0 {name=l274 lab=sample}
C {lab_pin.sym} 3080 -670 0 1 {name=l275 lab=fine_th6}
C {lab_pin.sym} 3080 -700 0 1 {name=l276 lab=vss}
C {pfet.sym} 3060 -580 0 0 {name=N58 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3080 -610 0 1 {name=l277 lab=latched6}
C {lab_pin.sym} 3040 -580 0 0 {name=l278 lab=sample_b}
C {lab_pin.sym} 3080 -550 0 1 {name=l279 lab=fine_th6}
C {lab_pin.sym} 3080 -580 0 1 {name=l280 lab=vddl}
C {pfet.sym} 3060 -440 0 0 {name=N59 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3080 -470 0 1 {name=l281 lab=latched_b6}
C {lab_pin.sym} 3040 -440 0 0 {name=l282 lab=latched6}
C {lab_pin.sym} 3080 -410 0 1 {name=l283 lab=vddl}
C {lab_pin.sym} 3080 -440 0 1 {name=l284 lab=vddl}
C {nfet.sym} 3060 -320 0 0 {name=N60 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3080 -350 0 1 {name=l285 lab=latched_b6}
C {lab_pin.sym} 3040 -320 0 0 {name=l286 lab=latched6}
C {lab_pin.sym} 3080 -290 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 3080 -320 0 1 {name=l288 lab=vss}
C {pfet.sym} 3060 -180 0 0 {name=N61 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3080 -210 0 1 {name=l289 lab=plate6}
C {lab_pin.sym} 3040 -180 0 0 {name=l290 lab=latched_b6}
C {lab_pin.sym} 3080 -150 0 1 {name=l291 lab=ramp}
C {lab_pin.sym} 3080 -180 0 1 {name=l292 lab=vddl}
C {pfet.sym} 3060 -40 0 0 {name=N62 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3080 -70 0 1 {name=l293 lab=plate6}
C {lab_pin.sym} 3040 -40 0 0 {name=l294 lab=latched6}
C {lab_pin.sym} 3080 -10 0 1 {name=l295 lab=vddl}
C {lab_pin.sym} 3080 -40 0 1 {name=l296 lab=vddl}
C {nfet.sym} 3060 100 0 0 {name=N63 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3080 70 0 1 {name=l493 lab=trim_rail0}
C {lab_pin.sym} 3040 100 0 0 {name=l494 lab=plate6}
C {lab_pin.sym} 3080 130 0 1 {name=l495 lab=trim_rail0}
C {lab_pin.sym} 3080 100 0 1 {name=l496 lab=vss}
C {nfet.sym} 3060 620 0 0 {name=N92 model=nmos_rvt nfin=4}
C {lab_pin.sym} 3080 590 0 1 {name=l497 lab=trim_rail1}
C {lab_pin.sym} 3040 620 0 0 {name=l498 lab=plate6}
C {lab_pin.sym} 3080 650 0 1 {name=l499 lab=trim_rail1}
C {lab_pin.sym} 3080 620 0 1 {name=l500 lab=vss}
C {nfet.sym} 3060 760 0 0 {name=N93 model=nmos_rvt nfin=8}
C {lab_pin.sym} 3080 730 0 1 {name=l501 lab=trim_rail2}
C {lab_pin.sym} 3040 760 0 0 {name=l502 lab=plate6}
C {lab_pin.sym} 3080 790 0 1 {name=l503 lab=trim_rail2}
C {lab_pin.sym} 3080 760 0 1 {name=l504 lab=vss}
C {wirecap.sym} 3260 220 0 0 {name=C25 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3260 190 0 1 {name=l301 lab=latched6}
C {lab_pin.sym} 3260 250 0 1 {name=l302 lab=vss}
C {wirecap.sym} 3260 340 0 0 {name=C26 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3260 310 0 1 {name=l303 lab=latched_b6}
C {lab_pin.sym} 3260 370 0 1 {name=l304 lab=vss}
C {wirecap.sym} 3260 460 0 0 {name=C27 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3260 430 0 1 {name=l305 lab=plate6}
C {lab_pin.sym} 3260 490 0 1 {name=l306 lab=vss}
T {unit 7} 3420 -800 0 0 0.25 0.25 {}
C {nfet.sym} 3420 -700 0 0 {name=N64 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3440 -730 0 1 {name=l307 lab=latched7}
C {lab_pin.sym} 3400 -700 0 0 {name=l308 lab=sample}
C {lab_pin.sym} 3440 -670 0 1 {name=l309 lab=fine_th7}
C {lab_pin.sym} 3440 -700 0 1 {name=l310 lab=vss}
C {pfet.sym} 3420 -580 0 0 {name=N65 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3440 -610 0 1 {name=l311 lab=latched7}
C {lab_pin.sym} 3400 -580 0 0 {name=l312 lab=sample_b}
C {lab_pin.sym} 3440 -550 0 1 {name=l313 lab=fine_th7}
C {lab_pin.sym} 3440 -580 0 1 {name=l314 lab=vddl}
C {pfet.sym} 3420 -440 0 0 {name=N66 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3440 -470 0 1 {name=l315 lab=latched_b7}
C {lab_pin.sym} 3400 -440 0 0 {name=l316 lab=latched7}
C {lab_pin.sym} 3440 -410 0 1 {name=l317 lab=vddl}
C {lab_pin.sym} 3440 -440 0 1 {name=l318 lab=vddl}
C {nfet.sym} 3420 -320 0 0 {name=N67 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3440 -350 0 1 {name=l319 lab=latched_b7}
C {lab_pin.sym} 3400 -320 0 0 {name=l320 lab=latched7}
C {lab_pin.sym} 3440 -290 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 3440 -320 0 1 {name=l322 lab=vss}
C {pfet.sym} 3420 -180 0 0 {name=N68 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3440 -210 0 1 {name=l323 lab=plate7}
C {lab_pin.sym} 3400 -180 0 0 {name=l324 lab=latched_b7}
C {lab_pin.sym} 3440 -150 0 1 {name=l325 lab=ramp}
C {lab_pin.sym} 3440 -180 0 1 {name=l326 lab=vddl}
C {pfet.sym} 3420 -40 0 0 {name=N69 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3440 -70 0 1 {name=l327 lab=plate7}
C {lab_pin.sym} 3400 -40 0 0 {name=l328 lab=latched7}
C {lab_pin.sym} 3440 -10 0 1 {name=l329 lab=vddl}
C {lab_pin.sym} 3440 -40 0 1 {name=l330 lab=vddl}
C {nfet.sym} 3420 100 0 0 {name=N70 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3440 70 0 1 {name=l505 lab=trim_rail0}
C {lab_pin.sym} 3400 100 0 0 {name=l506 lab=plate7}
C {lab_pin.sym} 3440 130 0 1 {name=l507 lab=trim_rail0}
C {lab_pin.sym} 3440 100 0 1 {name=l508 lab=vss}
C {nfet.sym} 3420 620 0 0 {name=N94 model=nmos_rvt nfin=4}
C {lab_pin.sym} 3440 590 0 1 {name=l509 lab=trim_rail1}
C {lab_pin.sym} 3400 620 0 0 {name=l510 lab=plate7}
C {lab_pin.sym} 3440 650 0 1 {name=l511 lab=trim_rail1}
C {lab_pin.sym} 3440 620 0 1 {name=l512 lab=vss}
C {nfet.sym} 3420 760 0 0 {name=N95 model=nmos_rvt nfin=8}
C {lab_pin.sym} 3440 730 0 1 {name=l513 lab=trim_rail2}
C {lab_pin.sym} 3400 760 0 0 {name=l514 lab=plate7}
C {lab_pin.sym} 3440 790 0 1 {name=l515 lab=trim_rail2}
C {lab_pin.sym} 3440 760 0 1 {name=l516 lab=vss}
C {wirecap.sym} 3620 220 0 0 {name=C28 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3620 190 0 1 {name=l335 lab=latched7}
C {lab_pin.sym} 3620 250 0 1 {name=l336 lab=vss}
C {wirecap.sym} 3620 340 0 0 {name=C29 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3620 310 0 1 {name=l337 lab=latched_b7}
C {lab_pin.sym} 3620 370 0 1 {name=l338 lab=vss}
C {wirecap.sym} 3620 460 0 0 {name=C30 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3620 430 0 1 {name=l339 lab=plate7}
C {lab_pin.sym} 3620 490 0 1 {name=l340 lab=vss}
