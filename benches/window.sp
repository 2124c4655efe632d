Measure stop window at 4.8 GHz

.include $ROOT/spice/replica.sp
.include $ROOT/spice/ref_delay.sp
.include $ROOT/spice/bbpd.sp
.include $ROOT/spice/measure_array.sp

* Sweep plan
* The start clock runs slide faster than the reference, so fb gains slide on ref_tap each
* cycle and 5 ps every three cycles, from a lead of 0 ps at cycle first. start_delay and
* ref_phase are set by the calibration run.
.param period=208.333p edge=25p swing=150m pad_start=150p
.param slide={5p/3} first=4 lead0=0
.param start_delay=80p ref_phase=200p
.param start_at={ref_phase-start_delay+first*slide-lead0}
.param arm_lead={period/4} arm_hold={1.6*period}

* Supplies
vvss vss 0 0
vvdd vdd vss {vdd}
vvddl vddl vss {vdd}

* Pad clock, each leg vdd/2 +- 75 mV behind 100 ohm
vpad_p pad_p vss pulse({vdd/2-swing/2} {vdd/2+swing/2} {pad_start} {edge} {edge} {period/2-edge} {period})
vpad_n pad_n vss pulse({vdd/2+swing/2} {vdd/2-swing/2} {pad_start} {edge} {edge} {period/2-edge} {period})
rpad_p pad_p ck_p 100
rpad_n pad_n ck_n 100

* Receiver and the fan-out of ref
xrx ck_p ck_n ref vdd vss rx
cw_ref ref vss {1f*wire*cscale}
Nline_ref_n vss ref vss vss nmos_rvt l=20n nfin=5
Nline_ref_p vdd ref vdd vdd pmos_rvt l=20n nfin=5
Nsync1_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nsync1_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Nsync2_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nsync2_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Ndiv_ck_n vss ref vss vss nmos_rvt l=20n nfin=1
Ndiv_ck_p vdd ref vdd vdd pmos_rvt l=20n nfin=1


* Shaped reference, the stop side
xref_delay ref ref_late vdd vss ref_delay
cw_ref_late ref_late vss {1f*wire*cscale}
xshaper ref_late ref_p ref_n ref_tap vdd vss edge_shaper
cw_ref_p ref_p vss {1f*wire*cscale}
cw_ref_n ref_n vss {1f*wire*cscale}
cw_ref_tap ref_tap vss {1f*wire*cscale}

* Line output stand-in, the start side
* A 25 ps edge through 100 ohm drives an inverter pair, whose first stage has the fins of a
* nand_step input and whose second has the size of the fine_line output stage.
vline line_source vss pulse(0 {vdd} {start_at} {edge} {edge} {(period-slide)/2-edge} {period-slide})
rline line_source line_in 100
Nline1_p line_mid line_in vddl vddl pmos_rvt l=20n nfin=5
Nline1_n line_mid line_in vss vss nmos_rvt l=20n nfin=5
Nline2_p lout line_mid vddl vddl pmos_rvt l=20n nfin=12
Nline2_n lout line_mid vss vss nmos_rvt l=20n nfin=6
cw_line_in line_in vss {0.15f*wire*cscale}
cw_line_mid line_mid vss {0.15f*wire*cscale}
cw_lout lout vss {1f*wire*cscale}

* Output buffer into the next stage, 8 fF and an INVx4 input
xoutbuf lout dqs_out vddl vss outbuf
cw_dqs_out dqs_out vss {1f*wire*cscale}
cnext dqs_out vss {8f*cscale}
Nnext_n vss dqs_out vss vss nmos_rvt l=20n nfin=12
Nnext_p vdd dqs_out vdd vdd pmos_rvt l=20n nfin=12

* Replica into fb
xreplica lout fb vdd vddl vss replica
cw_fb fb vss {1f*wire*cscale}

* Detector on fb and the shaped reference
xbbpd ref_p ref_n fb ref late vdd vss bbpd
cw_late late vss {1f*wire*cscale}

* Arm each measurement a quarter period before its start edge
* Measurement j takes start edge first+3j, which leads its reference edge by 5j ps.
.param f0={start_at+first*(period-slide)+start_delay}
.param f1={f0+3*(period-slide)} f2={f0+6*(period-slide)} f3={f0+9*(period-slide)}
.param f4={f0+12*(period-slide)} f5={f0+15*(period-slide)} f6={f0+18*(period-slide)}
.param f7={f0+21*(period-slide)} f8={f0+24*(period-slide)}
vmeas_arm meas_arm vss pwl(0 0
+ {f0-arm_lead} 0 {f0-arm_lead+10p} {vdd} {f0+arm_hold} {vdd} {f0+arm_hold+10p} 0
+ {f1-arm_lead} 0 {f1-arm_lead+10p} {vdd} {f1+arm_hold} {vdd} {f1+arm_hold+10p} 0
+ {f2-arm_lead} 0 {f2-arm_lead+10p} {vdd} {f2+arm_hold} {vdd} {f2+arm_hold+10p} 0
+ {f3-arm_lead} 0 {f3-arm_lead+10p} {vdd} {f3+arm_hold} {vdd} {f3+arm_hold+10p} 0
+ {f4-arm_lead} 0 {f4-arm_lead+10p} {vdd} {f4+arm_hold} {vdd} {f4+arm_hold+10p} 0
+ {f5-arm_lead} 0 {f5-arm_lead+10p} {vdd} {f5+arm_hold} {vdd} {f5+arm_hold+10p} 0
+ {f6-arm_lead} 0 {f6-arm_lead+10p} {vdd} {f6+arm_hold} {vdd} {f6+arm_hold+10p} 0
+ {f7-arm_lead} 0 {f7-arm_lead+10p} {vdd} {f7+arm_hold} {vdd} {f7+arm_hold+10p} 0
+ {f8-arm_lead} 0 {f8-arm_lead+10p} {vdd} {f8+arm_hold} {vdd} {f8+arm_hold+10p} 0)
cw_meas_arm meas_arm vss {1f*wire*cscale}

* Measure array
xmeasure meas_arm fb ref_tap
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vddl vss measure_array
cw_q0 q0 vss {1f*wire*cscale}
cw_q1 q1 vss {1f*wire*cscale}
cw_q2 q2 vss {1f*wire*cscale}
cw_q3 q3 vss {1f*wire*cscale}
cw_q4 q4 vss {1f*wire*cscale}
cw_q5 q5 vss {1f*wire*cscale}
cw_q6 q6 vss {1f*wire*cscale}
cw_q7 q7 vss {1f*wire*cscale}
cw_q8 q8 vss {1f*wire*cscale}
cw_q9 q9 vss {1f*wire*cscale}
cw_q10 q10 vss {1f*wire*cscale}
cw_q11 q11 vss {1f*wire*cscale}
cw_q12 q12 vss {1f*wire*cscale}
cw_q13 q13 vss {1f*wire*cscale}
cw_q14 q14 vss {1f*wire*cscale}
cw_q15 q15 vss {1f*wire*cscale}
cw_q16 q16 vss {1f*wire*cscale}
cw_q17 q17 vss {1f*wire*cscale}
cw_q18 q18 vss {1f*wire*cscale}
cw_q19 q19 vss {1f*wire*cscale}
cw_q20 q20 vss {1f*wire*cscale}
cw_q21 q21 vss {1f*wire*cscale}
cw_q22 q22 vss {1f*wire*cscale}
cw_q23 q23 vss {1f*wire*cscale}
cw_q24 q24 vss {1f*wire*cscale}
cw_q25 q25 vss {1f*wire*cscale}
cw_q26 q26 vss {1f*wire*cscale}
cw_q27 q27 vss {1f*wire*cscale}
cw_q28 q28 vss {1f*wire*cscale}
cw_q29 q29 vss {1f*wire*cscale}
cw_q30 q30 vss {1f*wire*cscale}
cw_q31 q31 vss {1f*wire*cscale}

* Start the flop threshold settled
.ic v(xmeasure.threshold)={0.65*vdd}

.options method=trap
.save v(vdd) v(line_source) v(fb) v(ref_tap) v(meas_arm) v(xmeasure.go) v(xmeasure.stop)
+ v(xmeasure.tap1) v(xmeasure.tap5)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26)
+ v(q27) v(q28) v(q29) v(q30) v(q31)

.control
let period = 208.333e-12
let slide = 5e-12 / 3
let first = 4
let lead0 = 0
let count_of = 9

* Calibrate the start delay and the reference phase
* Each delay is read at the first measurement's cycle, under the same loads, while nothing
* is armed.
echo "window: calibration run, 6 cycles"
tran 1.5p 1.3n 0 1.5p uic
let half = 0.5 * vecmax(v(vdd))
let guess_at = 200e-12 - 80e-12 + first * slide - lead0
let t_source = guess_at + first * (period - slide)
let t_fb = -1
let t_tap = -1
meas tran t_fb when v(fb)=$&half rise=1 td=$&t_source
meas tran t_tap when v(ref_tap)=$&half rise=1 td=$&t_source
if t_fb < 0 or t_tap < 0
  echo "window: calibration run found no fb or ref_tap edge, no figures printed"
  quit
end
let delay = t_fb - t_source
let phase = t_tap - floor(t_tap / period) * period
let start_at = phase - delay + first * slide - lead0
while start_at < 20e-12
  let phase = phase + period
  let start_at = phase - delay + first * slide - lead0
end
let delay_ps = delay * 1e12
let phase_ps = phase * 1e12
echo "window: start delay $&delay_ps ps, reference phase $&phase_ps ps"

* Run the sweep
alterparam start_delay = $&delay
alterparam ref_phase = $&phase
reset
let f0 = start_at + first * (period - slide) + delay
let tstop = f0 + 3 * (count_of - 1) * (period - slide) + 2 * period
let tstop_ns = tstop * 1e9
echo "window: sweep run, $&count_of measurements, $&tstop_ns ns"

* Keep the stop time in a variable
* Vectors made after the calibration run belong to its plot and are gone in the sweep's.
set sweep_end = "$&tstop"
tran 1.5p $&tstop 0 1.5p uic
let t_end = vecmax(time)
let t_wanted = $sweep_end
if t_end < t_wanted * 0.999999
  let t_end_ns = t_end * 1e9
  echo "window: the sweep run ended at $&t_end_ns ns, no figures printed"
  quit
end
let half = 0.5 * vecmax(v(vdd))

* Element delay from the first measurement's launched edge
let t_arm = -1
let t_fb = -1
let t_1 = -1
let t_5 = -1
meas tran t_arm when v(meas_arm)=$&half rise=1
meas tran t_fb when v(fb)=$&half rise=1 td=$&t_arm
meas tran t_1 when v(xmeasure.tap1)=$&half rise=1 td=$&t_fb
meas tran t_5 when v(xmeasure.tap5)=$&half rise=1 td=$&t_fb
if t_arm < 0 or t_fb < 0 or t_1 < 0 or t_5 < 0
  echo "window: no launched edge at tap1 or tap5, no figures printed"
  quit
end
let element = (t_5 - t_1) / 4
let element_ps = element * 1e12
echo "window: element delay $&element_ps ps"

* Judge each measurement
* A count is right within one step of the interval over the element delay, rounded down,
* since the array's offset lies within one element. A stop a period late counts about seven
* steps more at ss with doubled wires and eighteen at ff. The sweep starts at zero, since below
* it either edge gives a lock point within reach.
let intervals = vector(count_of)
let taken = vector(count_of)
let found = 1
let missed = 0
let j = 0
while j < count_of
  let arm_rise = j + 1
  let t_arm = -1
  let t_fb = -1
  let t_tap = -1
  let t_stop = -1
  meas tran t_arm when v(meas_arm)=$&half rise=$&arm_rise
  meas tran t_fb when v(fb)=$&half rise=1 td=$&t_arm
  if t_arm < 0 or t_fb < 0
    let found = 0
    break
  end
  let look = t_fb + lead0 + 3 * j * slide - 5e-12
  meas tran t_tap when v(ref_tap)=$&half rise=1 td=$&look
  meas tran t_stop when v(xmeasure.stop)=$&half rise=1 td=$&t_arm
  if t_tap < 0
    let found = 0
    break
  end
  let intervals[j] = t_tap - t_fb

  * Read the count one period after the stop, or after the arm if no stop came
  let t_read = t_arm + 1.5 * period
  if t_stop > 0
    let t_read = t_stop + period
  end
  * Count the leading run of ones
  * The tail of the chain can still hold the last measurement's edge, so ones past the first
  * zero are not counted.
  let count = 0
  let leading = 1
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
    let level = -1
    meas tran level find v($bit) at=$&t_read
    if level > half
      if leading > 0
        let count = count + 1
      end
    else
      let leading = 0
    end
  end

  * Take the stop if it follows this reference edge within half a period
  let lag = t_stop - t_tap
  let expected = floor(intervals[j] / element)
  let good = 0
  if t_stop > 0 and lag > 0 and lag < period / 2 and abs(count - expected) <= 1
    let good = 1
  end
  let taken[j] = good
  let interval_ps = intervals[j] * 1e12
  let lag_ps = lag * 1e12
  if t_stop < 0
    let lag_ps = -1
  end
  if good > 0
    echo "window: interval $&interval_ps ps, stop $&lag_ps ps after ref_tap, count $&count, taken"
  else
    let missed = missed + 1
    echo "window: interval $&interval_ps ps, stop $&lag_ps ps after ref_tap, count $&count, missed"
  end
  let j = j + 1
end

* Print the figures only if every edge was found
* window_ps is the smallest interval from which every longer one was taken.
if found < 1
  echo "window: measurement $&j found no arm, fb or ref_tap edge, no figures printed"
  quit
end
echo "missed_stops = $&missed"
if taken[count_of - 1] > 0
  let window = intervals[count_of - 1]
  let j = count_of - 2
  while j >= 0
    if taken[j] < 1
      break
    end
    let window = intervals[j]
    let j = j - 1
  end
  let window_ps = window * 1e12
  echo "window_ps = $&window_ps"
else
  echo "window: the longest interval was missed, so window_ps is not printed"
end
.endc

.end
