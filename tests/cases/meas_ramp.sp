raw reader case
* Generates meas_ramp.bin beside it: ngspice -b -r meas_ramp.bin meas_ramp.sp
va a 0 pwl(0 0 100p 0 120p 0.7 300p 0.7 320p 0)
r1 a b 1k
r2 b 0 1k
.save v(a) v(b)
.tran 1p 400p 0 1p
.end
