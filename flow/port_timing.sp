* Port timing of the controller's neighbours

.param period=208.333p

* Reference clock through the source impedance
Vclock ref_source 0 pulse(0 {vdd} 100p 25p 25p {period/2-25p} {period})
Rclock ref_source ref 100

* Detector input, late for two cycles of four
* fb rises mid-cycle, and the shaped reference swings about the lifted common mode.
Vfb fb_source 0 pulse(0 {vdd} {100p+period/2} 25p 25p {period/2-25p} {period})
Rfb fb_source fb 100
Vref_p ref_p_source 0 pulse(0.44 0.50 {100p+period/4} 10p 10p {2*period-10p} {4*period})
Vref_n ref_n_source 0 pulse(0.50 0.44 {100p+period/4} 10p 10p {2*period-10p} {4*period})
Rref_p ref_p_source ref_p 100
Rref_n ref_n_source ref_n 100

* Reset release, then a clock stop
Vrst_n rst_n_source 0 pwl(0 0 1n 0 1.025n {vdd})
Rrst_n rst_n_source rst_n 100
Vck_stop ck_stop_source 0 pwl(0 0 4.03n 0 4.055n {vdd} 5.03n {vdd} 5.055n 0)
Rck_stop ck_stop_source ck_stop 100

* Supply ramp
Vdd vdd 0 pwl(0 0 100p {vdd})
Xdetector ref_p ref_n fb ref late vdd 0 bbpd
Xdivider ref div_rst ck_div vdd 0 div8
Xstop ref rst_n ck_stop hold div_rst vdd 0 stop_sync

* Load each port as the controller's input buffer and 1 fF of wire would
Cref ref 0 {2f*cscale}
Cck_div ck_div 0 {2f*cscale}
Clate late 0 {2f*cscale}
Chold hold 0 {2f*cscale}

.option method=trap
.tran 0.5p 7n 0 1.5p uic
