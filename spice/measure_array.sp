* Measure array

.subckt measure_array arm start ref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vddl vss

* Pass one start edge and the next reference edge
* start is fb itself and ref the shaper's full-swing tap. The shaped legs swing only about
* 0.17 V about their lifted common mode, too little for the control cell's inverters.
Xcontrol arm start ref go stop vdd vss meas_ctrl

* Launch the start edge into element 0
* The first stage copies the tree root at nfin 10, and its nfin 39 dummy gates stand for
* the other three branch inputs, so go and stop carry equal loads. The second stage is a
* branch scaled down from eight flop clocks to one element input, at nfin 1. The nfin 3
* gate on launch delays the edge by about the flops' sampling offset.
Nlaunch_p1 launch_b go vdd vdd pmos_rvt l=20n nfin=10
Nlaunch_n1 launch_b go vss vss nmos_rvt l=20n nfin=10
Nlaunch_dummy_p vdd launch_b vdd vdd pmos_rvt l=20n nfin=39
Nlaunch_dummy_n vss launch_b vss vss nmos_rvt l=20n nfin=39
Nlaunch_p2 launch launch_b vdd vdd pmos_rvt l=20n nfin=1
Nlaunch_n2 launch launch_b vss vss nmos_rvt l=20n nfin=1
Nlaunch_load vss launch vss vss nmos_rvt l=20n nfin=3

* Distribute stop to the flops
* Root and branches at nfin 10 give a fan-out of about four per stage, and each branch
* drives eight flop clocks.
Nclock_p clock_b stop vdd vdd pmos_rvt l=20n nfin=10
Nclock_n clock_b stop vss vss nmos_rvt l=20n nfin=10
Nclock_p0 clock0 clock_b vdd vdd pmos_rvt l=20n nfin=10
Nclock_n0 clock0 clock_b vss vss nmos_rvt l=20n nfin=10
Nclock_p1 clock1 clock_b vdd vdd pmos_rvt l=20n nfin=10
Nclock_n1 clock1 clock_b vss vss nmos_rvt l=20n nfin=10
Nclock_p2 clock2 clock_b vdd vdd pmos_rvt l=20n nfin=10
Nclock_n2 clock2 clock_b vss vss nmos_rvt l=20n nfin=10
Nclock_p3 clock3 clock_b vdd vdd pmos_rvt l=20n nfin=10
Nclock_n3 clock3 clock_b vss vss nmos_rvt l=20n nfin=10

* Set the flop threshold
* The threshold sits at 0.65 vddl rather than vddl/2. Against vddl/2 the flop's input
* pair resolves a low tap so slowly that a tap rising 40 ps after the clock still counts.
Rthreshold_up vddl threshold {70k*rscale}
Rthreshold_down threshold vss {130k*rscale}
Cdecouple threshold vss {20f*cscale}

* Chain the measure elements
* Each element loops its forward output into its own return input, so the edge passes
* both NANDs of one coarse step, and its flop samples the return output. A line element
* puts its heavy load on the forward NAND and a measure element on the return NAND.
* Each loop node carries an nfin 1 LVT gate and an nfin 1 gate held off, its source and
* drain on vddl. A measure element always rises on its heavy node, so against the line
* element it is fast where the PMOS is strong (ff) and slow where it is weak (ss). The LVT
* gate's channel charge slows the falling loop node most at ff, which narrows that spread,
* and the off gate adds overlap load alone. A capacitor is not used, because it scales with
* cscale and would lengthen the element most at ss. In the block runs of make sweep at
* 4.8 GHz, with matched devices, the element is 1.6% longer than the coarse step at tt,
* 3.4% longer at ss and 0.4% shorter at ff. The same measure deck without the balance load
* gives 5.9%, 3.1% and 8.6% shorter.
Xelement0 launch loop0 vss vddl loop0 tap0 qb0 vddl vss nand_step
Xflop0 clock0 tap0 threshold q0 q0_b vdd vss saff
Nbalance0 vss loop0 vss vss nmos_lvt l=20n nfin=1
Noverlap0 vddl loop0 vddl vss nmos_rvt l=20n nfin=1
Xelement1 tap0 loop1 vss qb0 loop1 tap1 qb1 vddl vss nand_step
Xflop1 clock0 tap1 threshold q1 q1_b vdd vss saff
Nbalance1 vss loop1 vss vss nmos_lvt l=20n nfin=1
Noverlap1 vddl loop1 vddl vss nmos_rvt l=20n nfin=1
Xelement2 tap1 loop2 vss qb1 loop2 tap2 qb2 vddl vss nand_step
Xflop2 clock0 tap2 threshold q2 q2_b vdd vss saff
Nbalance2 vss loop2 vss vss nmos_lvt l=20n nfin=1
Noverlap2 vddl loop2 vddl vss nmos_rvt l=20n nfin=1
Xelement3 tap2 loop3 vss qb2 loop3 tap3 qb3 vddl vss nand_step
Xflop3 clock0 tap3 threshold q3 q3_b vdd vss saff
Nbalance3 vss loop3 vss vss nmos_lvt l=20n nfin=1
Noverlap3 vddl loop3 vddl vss nmos_rvt l=20n nfin=1
Xelement4 tap3 loop4 vss qb3 loop4 tap4 qb4 vddl vss nand_step
Xflop4 clock0 tap4 threshold q4 q4_b vdd vss saff
Nbalance4 vss loop4 vss vss nmos_lvt l=20n nfin=1
Noverlap4 vddl loop4 vddl vss nmos_rvt l=20n nfin=1
Xelement5 tap4 loop5 vss qb4 loop5 tap5 qb5 vddl vss nand_step
Xflop5 clock0 tap5 threshold q5 q5_b vdd vss saff
Nbalance5 vss loop5 vss vss nmos_lvt l=20n nfin=1
Noverlap5 vddl loop5 vddl vss nmos_rvt l=20n nfin=1
Xelement6 tap5 loop6 vss qb5 loop6 tap6 qb6 vddl vss nand_step
Xflop6 clock0 tap6 threshold q6 q6_b vdd vss saff
Nbalance6 vss loop6 vss vss nmos_lvt l=20n nfin=1
Noverlap6 vddl loop6 vddl vss nmos_rvt l=20n nfin=1
Xelement7 tap6 loop7 vss qb6 loop7 tap7 qb7 vddl vss nand_step
Xflop7 clock0 tap7 threshold q7 q7_b vdd vss saff
Nbalance7 vss loop7 vss vss nmos_lvt l=20n nfin=1
Noverlap7 vddl loop7 vddl vss nmos_rvt l=20n nfin=1
Xelement8 tap7 loop8 vss qb7 loop8 tap8 qb8 vddl vss nand_step
Xflop8 clock1 tap8 threshold q8 q8_b vdd vss saff
Nbalance8 vss loop8 vss vss nmos_lvt l=20n nfin=1
Noverlap8 vddl loop8 vddl vss nmos_rvt l=20n nfin=1
Xelement9 tap8 loop9 vss qb8 loop9 tap9 qb9 vddl vss nand_step
Xflop9 clock1 tap9 threshold q9 q9_b vdd vss saff
Nbalance9 vss loop9 vss vss nmos_lvt l=20n nfin=1
Noverlap9 vddl loop9 vddl vss nmos_rvt l=20n nfin=1
Xelement10 tap9 loop10 vss qb9 loop10 tap10 qb10 vddl vss nand_step
Xflop10 clock1 tap10 threshold q10 q10_b vdd vss saff
Nbalance10 vss loop10 vss vss nmos_lvt l=20n nfin=1
Noverlap10 vddl loop10 vddl vss nmos_rvt l=20n nfin=1
Xelement11 tap10 loop11 vss qb10 loop11 tap11 qb11 vddl vss nand_step
Xflop11 clock1 tap11 threshold q11 q11_b vdd vss saff
Nbalance11 vss loop11 vss vss nmos_lvt l=20n nfin=1
Noverlap11 vddl loop11 vddl vss nmos_rvt l=20n nfin=1
Xelement12 tap11 loop12 vss qb11 loop12 tap12 qb12 vddl vss nand_step
Xflop12 clock1 tap12 threshold q12 q12_b vdd vss saff
Nbalance12 vss loop12 vss vss nmos_lvt l=20n nfin=1
Noverlap12 vddl loop12 vddl vss nmos_rvt l=20n nfin=1
Xelement13 tap12 loop13 vss qb12 loop13 tap13 qb13 vddl vss nand_step
Xflop13 clock1 tap13 threshold q13 q13_b vdd vss saff
Nbalance13 vss loop13 vss vss nmos_lvt l=20n nfin=1
Noverlap13 vddl loop13 vddl vss nmos_rvt l=20n nfin=1
Xelement14 tap13 loop14 vss qb13 loop14 tap14 qb14 vddl vss nand_step
Xflop14 clock1 tap14 threshold q14 q14_b vdd vss saff
Nbalance14 vss loop14 vss vss nmos_lvt l=20n nfin=1
Noverlap14 vddl loop14 vddl vss nmos_rvt l=20n nfin=1
Xelement15 tap14 loop15 vss qb14 loop15 tap15 qb15 vddl vss nand_step
Xflop15 clock1 tap15 threshold q15 q15_b vdd vss saff
Nbalance15 vss loop15 vss vss nmos_lvt l=20n nfin=1
Noverlap15 vddl loop15 vddl vss nmos_rvt l=20n nfin=1
Xelement16 tap15 loop16 vss qb15 loop16 tap16 qb16 vddl vss nand_step
Xflop16 clock2 tap16 threshold q16 q16_b vdd vss saff
Nbalance16 vss loop16 vss vss nmos_lvt l=20n nfin=1
Noverlap16 vddl loop16 vddl vss nmos_rvt l=20n nfin=1
Xelement17 tap16 loop17 vss qb16 loop17 tap17 qb17 vddl vss nand_step
Xflop17 clock2 tap17 threshold q17 q17_b vdd vss saff
Nbalance17 vss loop17 vss vss nmos_lvt l=20n nfin=1
Noverlap17 vddl loop17 vddl vss nmos_rvt l=20n nfin=1
Xelement18 tap17 loop18 vss qb17 loop18 tap18 qb18 vddl vss nand_step
Xflop18 clock2 tap18 threshold q18 q18_b vdd vss saff
Nbalance18 vss loop18 vss vss nmos_lvt l=20n nfin=1
Noverlap18 vddl loop18 vddl vss nmos_rvt l=20n nfin=1
Xelement19 tap18 loop19 vss qb18 loop19 tap19 qb19 vddl vss nand_step
Xflop19 clock2 tap19 threshold q19 q19_b vdd vss saff
Nbalance19 vss loop19 vss vss nmos_lvt l=20n nfin=1
Noverlap19 vddl loop19 vddl vss nmos_rvt l=20n nfin=1
Xelement20 tap19 loop20 vss qb19 loop20 tap20 qb20 vddl vss nand_step
Xflop20 clock2 tap20 threshold q20 q20_b vdd vss saff
Nbalance20 vss loop20 vss vss nmos_lvt l=20n nfin=1
Noverlap20 vddl loop20 vddl vss nmos_rvt l=20n nfin=1
Xelement21 tap20 loop21 vss qb20 loop21 tap21 qb21 vddl vss nand_step
Xflop21 clock2 tap21 threshold q21 q21_b vdd vss saff
Nbalance21 vss loop21 vss vss nmos_lvt l=20n nfin=1
Noverlap21 vddl loop21 vddl vss nmos_rvt l=20n nfin=1
Xelement22 tap21 loop22 vss qb21 loop22 tap22 qb22 vddl vss nand_step
Xflop22 clock2 tap22 threshold q22 q22_b vdd vss saff
Nbalance22 vss loop22 vss vss nmos_lvt l=20n nfin=1
Noverlap22 vddl loop22 vddl vss nmos_rvt l=20n nfin=1
Xelement23 tap22 loop23 vss qb22 loop23 tap23 qb23 vddl vss nand_step
Xflop23 clock2 tap23 threshold q23 q23_b vdd vss saff
Nbalance23 vss loop23 vss vss nmos_lvt l=20n nfin=1
Noverlap23 vddl loop23 vddl vss nmos_rvt l=20n nfin=1
Xelement24 tap23 loop24 vss qb23 loop24 tap24 qb24 vddl vss nand_step
Xflop24 clock3 tap24 threshold q24 q24_b vdd vss saff
Nbalance24 vss loop24 vss vss nmos_lvt l=20n nfin=1
Noverlap24 vddl loop24 vddl vss nmos_rvt l=20n nfin=1
Xelement25 tap24 loop25 vss qb24 loop25 tap25 qb25 vddl vss nand_step
Xflop25 clock3 tap25 threshold q25 q25_b vdd vss saff
Nbalance25 vss loop25 vss vss nmos_lvt l=20n nfin=1
Noverlap25 vddl loop25 vddl vss nmos_rvt l=20n nfin=1
Xelement26 tap25 loop26 vss qb25 loop26 tap26 qb26 vddl vss nand_step
Xflop26 clock3 tap26 threshold q26 q26_b vdd vss saff
Nbalance26 vss loop26 vss vss nmos_lvt l=20n nfin=1
Noverlap26 vddl loop26 vddl vss nmos_rvt l=20n nfin=1
Xelement27 tap26 loop27 vss qb26 loop27 tap27 qb27 vddl vss nand_step
Xflop27 clock3 tap27 threshold q27 q27_b vdd vss saff
Nbalance27 vss loop27 vss vss nmos_lvt l=20n nfin=1
Noverlap27 vddl loop27 vddl vss nmos_rvt l=20n nfin=1
Xelement28 tap27 loop28 vss qb27 loop28 tap28 qb28 vddl vss nand_step
Xflop28 clock3 tap28 threshold q28 q28_b vdd vss saff
Nbalance28 vss loop28 vss vss nmos_lvt l=20n nfin=1
Noverlap28 vddl loop28 vddl vss nmos_rvt l=20n nfin=1
Xelement29 tap28 loop29 vss qb28 loop29 tap29 qb29 vddl vss nand_step
Xflop29 clock3 tap29 threshold q29 q29_b vdd vss saff
Nbalance29 vss loop29 vss vss nmos_lvt l=20n nfin=1
Noverlap29 vddl loop29 vddl vss nmos_rvt l=20n nfin=1
Xelement30 tap29 loop30 vss qb29 loop30 tap30 qb30 vddl vss nand_step
Xflop30 clock3 tap30 threshold q30 q30_b vdd vss saff
Nbalance30 vss loop30 vss vss nmos_lvt l=20n nfin=1
Noverlap30 vddl loop30 vddl vss nmos_rvt l=20n nfin=1
Xelement31 tap30 loop31 vss qb30 loop31 tap31 qb31 vddl vss nand_step
Xflop31 clock3 tap31 threshold q31 q31_b vdd vss saff
Nbalance31 vss loop31 vss vss nmos_lvt l=20n nfin=1
Noverlap31 vddl loop31 vddl vss nmos_rvt l=20n nfin=1

* Load tap31 as an element input would
Ntail_p vddl tap31 vddl vddl pmos_rvt l=20n nfin=5
Ntail_n vss tap31 vss vss nmos_rvt l=20n nfin=5

* Local wire loads
Cgo go vss {0.15f*wire*cscale}
Cstop stop vss {0.15f*wire*cscale}
Claunch_b launch_b vss {0.15f*wire*cscale}
Claunch launch vss {0.15f*wire*cscale}
Cclock_b clock_b vss {0.15f*wire*cscale}
Cclock0 clock0 vss {0.15f*wire*cscale}
Cclock1 clock1 vss {0.15f*wire*cscale}
Cclock2 clock2 vss {0.15f*wire*cscale}
Cclock3 clock3 vss {0.15f*wire*cscale}
Cthreshold threshold vss {0.15f*wire*cscale}
Cloop0 loop0 vss {0.15f*wire*cscale}
Ctap0 tap0 vss {0.15f*wire*cscale}
Cqb0 qb0 vss {0.15f*wire*cscale}
Cq0_b q0_b vss {0.15f*wire*cscale}
Cloop1 loop1 vss {0.15f*wire*cscale}
Ctap1 tap1 vss {0.15f*wire*cscale}
Cqb1 qb1 vss {0.15f*wire*cscale}
Cq1_b q1_b vss {0.15f*wire*cscale}
Cloop2 loop2 vss {0.15f*wire*cscale}
Ctap2 tap2 vss {0.15f*wire*cscale}
Cqb2 qb2 vss {0.15f*wire*cscale}
Cq2_b q2_b vss {0.15f*wire*cscale}
Cloop3 loop3 vss {0.15f*wire*cscale}
Ctap3 tap3 vss {0.15f*wire*cscale}
Cqb3 qb3 vss {0.15f*wire*cscale}
Cq3_b q3_b vss {0.15f*wire*cscale}
Cloop4 loop4 vss {0.15f*wire*cscale}
Ctap4 tap4 vss {0.15f*wire*cscale}
Cqb4 qb4 vss {0.15f*wire*cscale}
Cq4_b q4_b vss {0.15f*wire*cscale}
Cloop5 loop5 vss {0.15f*wire*cscale}
Ctap5 tap5 vss {0.15f*wire*cscale}
Cqb5 qb5 vss {0.15f*wire*cscale}
Cq5_b q5_b vss {0.15f*wire*cscale}
Cloop6 loop6 vss {0.15f*wire*cscale}
Ctap6 tap6 vss {0.15f*wire*cscale}
Cqb6 qb6 vss {0.15f*wire*cscale}
Cq6_b q6_b vss {0.15f*wire*cscale}
Cloop7 loop7 vss {0.15f*wire*cscale}
Ctap7 tap7 vss {0.15f*wire*cscale}
Cqb7 qb7 vss {0.15f*wire*cscale}
Cq7_b q7_b vss {0.15f*wire*cscale}
Cloop8 loop8 vss {0.15f*wire*cscale}
Ctap8 tap8 vss {0.15f*wire*cscale}
Cqb8 qb8 vss {0.15f*wire*cscale}
Cq8_b q8_b vss {0.15f*wire*cscale}
Cloop9 loop9 vss {0.15f*wire*cscale}
Ctap9 tap9 vss {0.15f*wire*cscale}
Cqb9 qb9 vss {0.15f*wire*cscale}
Cq9_b q9_b vss {0.15f*wire*cscale}
Cloop10 loop10 vss {0.15f*wire*cscale}
Ctap10 tap10 vss {0.15f*wire*cscale}
Cqb10 qb10 vss {0.15f*wire*cscale}
Cq10_b q10_b vss {0.15f*wire*cscale}
Cloop11 loop11 vss {0.15f*wire*cscale}
Ctap11 tap11 vss {0.15f*wire*cscale}
Cqb11 qb11 vss {0.15f*wire*cscale}
Cq11_b q11_b vss {0.15f*wire*cscale}
Cloop12 loop12 vss {0.15f*wire*cscale}
Ctap12 tap12 vss {0.15f*wire*cscale}
Cqb12 qb12 vss {0.15f*wire*cscale}
Cq12_b q12_b vss {0.15f*wire*cscale}
Cloop13 loop13 vss {0.15f*wire*cscale}
Ctap13 tap13 vss {0.15f*wire*cscale}
Cqb13 qb13 vss {0.15f*wire*cscale}
Cq13_b q13_b vss {0.15f*wire*cscale}
Cloop14 loop14 vss {0.15f*wire*cscale}
Ctap14 tap14 vss {0.15f*wire*cscale}
Cqb14 qb14 vss {0.15f*wire*cscale}
Cq14_b q14_b vss {0.15f*wire*cscale}
Cloop15 loop15 vss {0.15f*wire*cscale}
Ctap15 tap15 vss {0.15f*wire*cscale}
Cqb15 qb15 vss {0.15f*wire*cscale}
Cq15_b q15_b vss {0.15f*wire*cscale}
Cloop16 loop16 vss {0.15f*wire*cscale}
Ctap16 tap16 vss {0.15f*wire*cscale}
Cqb16 qb16 vss {0.15f*wire*cscale}
Cq16_b q16_b vss {0.15f*wire*cscale}
Cloop17 loop17 vss {0.15f*wire*cscale}
Ctap17 tap17 vss {0.15f*wire*cscale}
Cqb17 qb17 vss {0.15f*wire*cscale}
Cq17_b q17_b vss {0.15f*wire*cscale}
Cloop18 loop18 vss {0.15f*wire*cscale}
Ctap18 tap18 vss {0.15f*wire*cscale}
Cqb18 qb18 vss {0.15f*wire*cscale}
Cq18_b q18_b vss {0.15f*wire*cscale}
Cloop19 loop19 vss {0.15f*wire*cscale}
Ctap19 tap19 vss {0.15f*wire*cscale}
Cqb19 qb19 vss {0.15f*wire*cscale}
Cq19_b q19_b vss {0.15f*wire*cscale}
Cloop20 loop20 vss {0.15f*wire*cscale}
Ctap20 tap20 vss {0.15f*wire*cscale}
Cqb20 qb20 vss {0.15f*wire*cscale}
Cq20_b q20_b vss {0.15f*wire*cscale}
Cloop21 loop21 vss {0.15f*wire*cscale}
Ctap21 tap21 vss {0.15f*wire*cscale}
Cqb21 qb21 vss {0.15f*wire*cscale}
Cq21_b q21_b vss {0.15f*wire*cscale}
Cloop22 loop22 vss {0.15f*wire*cscale}
Ctap22 tap22 vss {0.15f*wire*cscale}
Cqb22 qb22 vss {0.15f*wire*cscale}
Cq22_b q22_b vss {0.15f*wire*cscale}
Cloop23 loop23 vss {0.15f*wire*cscale}
Ctap23 tap23 vss {0.15f*wire*cscale}
Cqb23 qb23 vss {0.15f*wire*cscale}
Cq23_b q23_b vss {0.15f*wire*cscale}
Cloop24 loop24 vss {0.15f*wire*cscale}
Ctap24 tap24 vss {0.15f*wire*cscale}
Cqb24 qb24 vss {0.15f*wire*cscale}
Cq24_b q24_b vss {0.15f*wire*cscale}
Cloop25 loop25 vss {0.15f*wire*cscale}
Ctap25 tap25 vss {0.15f*wire*cscale}
Cqb25 qb25 vss {0.15f*wire*cscale}
Cq25_b q25_b vss {0.15f*wire*cscale}
Cloop26 loop26 vss {0.15f*wire*cscale}
Ctap26 tap26 vss {0.15f*wire*cscale}
Cqb26 qb26 vss {0.15f*wire*cscale}
Cq26_b q26_b vss {0.15f*wire*cscale}
Cloop27 loop27 vss {0.15f*wire*cscale}
Ctap27 tap27 vss {0.15f*wire*cscale}
Cqb27 qb27 vss {0.15f*wire*cscale}
Cq27_b q27_b vss {0.15f*wire*cscale}
Cloop28 loop28 vss {0.15f*wire*cscale}
Ctap28 tap28 vss {0.15f*wire*cscale}
Cqb28 qb28 vss {0.15f*wire*cscale}
Cq28_b q28_b vss {0.15f*wire*cscale}
Cloop29 loop29 vss {0.15f*wire*cscale}
Ctap29 tap29 vss {0.15f*wire*cscale}
Cqb29 qb29 vss {0.15f*wire*cscale}
Cq29_b q29_b vss {0.15f*wire*cscale}
Cloop30 loop30 vss {0.15f*wire*cscale}
Ctap30 tap30 vss {0.15f*wire*cscale}
Cqb30 qb30 vss {0.15f*wire*cscale}
Cq30_b q30_b vss {0.15f*wire*cscale}
Cloop31 loop31 vss {0.15f*wire*cscale}
Ctap31 tap31 vss {0.15f*wire*cscale}
Cqb31 qb31 vss {0.15f*wire*cscale}
Cq31_b q31_b vss {0.15f*wire*cscale}

.ends measure_array
