Coarse line code sweep

.include $ROOT/spice/coarse_line.sp

* Move schedule
* Each move lands later against its own element's clock than the move before, by 26 ps plus
* one element delay going up and by one element delay going down. Each sweep thus crosses
* the whole period at every corner, and no two moves fall between the same two edges. Odd
* elements run on the inverted clock, and their input falls about 2 ps later in the period
* than the half-period shift alone gives, so odd bits lead by half a period less 2 ps.
.param period=208.333p odd_lead={period/2-2p} up_step={period+26p} down_step={period}
.param first_move=600p down_start={first_move+31*up_step+period}
.param measure_start={212.5p+period-10p} measure_end={212.5p+70*period-10p}
.csparam period={period} measure_start={measure_start} measure_end={measure_end}

* Supply ramp
Vddl vddl 0 pwl(0 0 100p {vdd})

* Reference clock through the source impedance
Vclock clock_source 0 pulse(0 {vdd} 200p 25p 25p {period/2-25p} {period})
Rclock clock_source in {100*rscale}
Cin in 0 {1f*wire*cscale}

Xline in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out vddl 0 coarse_line
Cout out 0 {1f*wire*cscale}

* Fine line as the next stage, code 0 at mid trim, into an outbuf
Xfine out line_out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddl vddl 0 fine_line
Xbuffer line_out buffer_out vddl 0 outbuf
Cwire_line line_out 0 {1f*wire*cscale}
Cbuffer_out buffer_out 0 {8f*cscale}

* Thermometer select, code 0 at power-up
* Bit k falls on the way up from code k and rises on the way down to code k. Code 31 is held
* one period longer, so it also gets a settled edge.
Vsel0 sel0 0 pwl(0 0 100p {vdd} {first_move-10p} {vdd} {first_move+10p} 0
+ {down_start+30*down_step-10p} 0 {down_start+30*down_step+10p} {vdd})
Csel0 sel0 0 {1f*wire*cscale}
Vsel1 sel1 0 pwl(0 0 100p {vdd} {first_move+1*up_step-odd_lead-10p} {vdd} {first_move+1*up_step-odd_lead+10p} 0
+ {down_start+29*down_step-odd_lead-10p} 0 {down_start+29*down_step-odd_lead+10p} {vdd})
Csel1 sel1 0 {1f*wire*cscale}
Vsel2 sel2 0 pwl(0 0 100p {vdd} {first_move+2*up_step-10p} {vdd} {first_move+2*up_step+10p} 0
+ {down_start+28*down_step-10p} 0 {down_start+28*down_step+10p} {vdd})
Csel2 sel2 0 {1f*wire*cscale}
Vsel3 sel3 0 pwl(0 0 100p {vdd} {first_move+3*up_step-odd_lead-10p} {vdd} {first_move+3*up_step-odd_lead+10p} 0
+ {down_start+27*down_step-odd_lead-10p} 0 {down_start+27*down_step-odd_lead+10p} {vdd})
Csel3 sel3 0 {1f*wire*cscale}
Vsel4 sel4 0 pwl(0 0 100p {vdd} {first_move+4*up_step-10p} {vdd} {first_move+4*up_step+10p} 0
+ {down_start+26*down_step-10p} 0 {down_start+26*down_step+10p} {vdd})
Csel4 sel4 0 {1f*wire*cscale}
Vsel5 sel5 0 pwl(0 0 100p {vdd} {first_move+5*up_step-odd_lead-10p} {vdd} {first_move+5*up_step-odd_lead+10p} 0
+ {down_start+25*down_step-odd_lead-10p} 0 {down_start+25*down_step-odd_lead+10p} {vdd})
Csel5 sel5 0 {1f*wire*cscale}
Vsel6 sel6 0 pwl(0 0 100p {vdd} {first_move+6*up_step-10p} {vdd} {first_move+6*up_step+10p} 0
+ {down_start+24*down_step-10p} 0 {down_start+24*down_step+10p} {vdd})
Csel6 sel6 0 {1f*wire*cscale}
Vsel7 sel7 0 pwl(0 0 100p {vdd} {first_move+7*up_step-odd_lead-10p} {vdd} {first_move+7*up_step-odd_lead+10p} 0
+ {down_start+23*down_step-odd_lead-10p} 0 {down_start+23*down_step-odd_lead+10p} {vdd})
Csel7 sel7 0 {1f*wire*cscale}
Vsel8 sel8 0 pwl(0 0 100p {vdd} {first_move+8*up_step-10p} {vdd} {first_move+8*up_step+10p} 0
+ {down_start+22*down_step-10p} 0 {down_start+22*down_step+10p} {vdd})
Csel8 sel8 0 {1f*wire*cscale}
Vsel9 sel9 0 pwl(0 0 100p {vdd} {first_move+9*up_step-odd_lead-10p} {vdd} {first_move+9*up_step-odd_lead+10p} 0
+ {down_start+21*down_step-odd_lead-10p} 0 {down_start+21*down_step-odd_lead+10p} {vdd})
Csel9 sel9 0 {1f*wire*cscale}
Vsel10 sel10 0 pwl(0 0 100p {vdd} {first_move+10*up_step-10p} {vdd} {first_move+10*up_step+10p} 0
+ {down_start+20*down_step-10p} 0 {down_start+20*down_step+10p} {vdd})
Csel10 sel10 0 {1f*wire*cscale}
Vsel11 sel11 0 pwl(0 0 100p {vdd} {first_move+11*up_step-odd_lead-10p} {vdd} {first_move+11*up_step-odd_lead+10p} 0
+ {down_start+19*down_step-odd_lead-10p} 0 {down_start+19*down_step-odd_lead+10p} {vdd})
Csel11 sel11 0 {1f*wire*cscale}
Vsel12 sel12 0 pwl(0 0 100p {vdd} {first_move+12*up_step-10p} {vdd} {first_move+12*up_step+10p} 0
+ {down_start+18*down_step-10p} 0 {down_start+18*down_step+10p} {vdd})
Csel12 sel12 0 {1f*wire*cscale}
Vsel13 sel13 0 pwl(0 0 100p {vdd} {first_move+13*up_step-odd_lead-10p} {vdd} {first_move+13*up_step-odd_lead+10p} 0
+ {down_start+17*down_step-odd_lead-10p} 0 {down_start+17*down_step-odd_lead+10p} {vdd})
Csel13 sel13 0 {1f*wire*cscale}
Vsel14 sel14 0 pwl(0 0 100p {vdd} {first_move+14*up_step-10p} {vdd} {first_move+14*up_step+10p} 0
+ {down_start+16*down_step-10p} 0 {down_start+16*down_step+10p} {vdd})
Csel14 sel14 0 {1f*wire*cscale}
Vsel15 sel15 0 pwl(0 0 100p {vdd} {first_move+15*up_step-odd_lead-10p} {vdd} {first_move+15*up_step-odd_lead+10p} 0
+ {down_start+15*down_step-odd_lead-10p} 0 {down_start+15*down_step-odd_lead+10p} {vdd})
Csel15 sel15 0 {1f*wire*cscale}
Vsel16 sel16 0 pwl(0 0 100p {vdd} {first_move+16*up_step-10p} {vdd} {first_move+16*up_step+10p} 0
+ {down_start+14*down_step-10p} 0 {down_start+14*down_step+10p} {vdd})
Csel16 sel16 0 {1f*wire*cscale}
Vsel17 sel17 0 pwl(0 0 100p {vdd} {first_move+17*up_step-odd_lead-10p} {vdd} {first_move+17*up_step-odd_lead+10p} 0
+ {down_start+13*down_step-odd_lead-10p} 0 {down_start+13*down_step-odd_lead+10p} {vdd})
Csel17 sel17 0 {1f*wire*cscale}
Vsel18 sel18 0 pwl(0 0 100p {vdd} {first_move+18*up_step-10p} {vdd} {first_move+18*up_step+10p} 0
+ {down_start+12*down_step-10p} 0 {down_start+12*down_step+10p} {vdd})
Csel18 sel18 0 {1f*wire*cscale}
Vsel19 sel19 0 pwl(0 0 100p {vdd} {first_move+19*up_step-odd_lead-10p} {vdd} {first_move+19*up_step-odd_lead+10p} 0
+ {down_start+11*down_step-odd_lead-10p} 0 {down_start+11*down_step-odd_lead+10p} {vdd})
Csel19 sel19 0 {1f*wire*cscale}
Vsel20 sel20 0 pwl(0 0 100p {vdd} {first_move+20*up_step-10p} {vdd} {first_move+20*up_step+10p} 0
+ {down_start+10*down_step-10p} 0 {down_start+10*down_step+10p} {vdd})
Csel20 sel20 0 {1f*wire*cscale}
Vsel21 sel21 0 pwl(0 0 100p {vdd} {first_move+21*up_step-odd_lead-10p} {vdd} {first_move+21*up_step-odd_lead+10p} 0
+ {down_start+9*down_step-odd_lead-10p} 0 {down_start+9*down_step-odd_lead+10p} {vdd})
Csel21 sel21 0 {1f*wire*cscale}
Vsel22 sel22 0 pwl(0 0 100p {vdd} {first_move+22*up_step-10p} {vdd} {first_move+22*up_step+10p} 0
+ {down_start+8*down_step-10p} 0 {down_start+8*down_step+10p} {vdd})
Csel22 sel22 0 {1f*wire*cscale}
Vsel23 sel23 0 pwl(0 0 100p {vdd} {first_move+23*up_step-odd_lead-10p} {vdd} {first_move+23*up_step-odd_lead+10p} 0
+ {down_start+7*down_step-odd_lead-10p} 0 {down_start+7*down_step-odd_lead+10p} {vdd})
Csel23 sel23 0 {1f*wire*cscale}
Vsel24 sel24 0 pwl(0 0 100p {vdd} {first_move+24*up_step-10p} {vdd} {first_move+24*up_step+10p} 0
+ {down_start+6*down_step-10p} 0 {down_start+6*down_step+10p} {vdd})
Csel24 sel24 0 {1f*wire*cscale}
Vsel25 sel25 0 pwl(0 0 100p {vdd} {first_move+25*up_step-odd_lead-10p} {vdd} {first_move+25*up_step-odd_lead+10p} 0
+ {down_start+5*down_step-odd_lead-10p} 0 {down_start+5*down_step-odd_lead+10p} {vdd})
Csel25 sel25 0 {1f*wire*cscale}
Vsel26 sel26 0 pwl(0 0 100p {vdd} {first_move+26*up_step-10p} {vdd} {first_move+26*up_step+10p} 0
+ {down_start+4*down_step-10p} 0 {down_start+4*down_step+10p} {vdd})
Csel26 sel26 0 {1f*wire*cscale}
Vsel27 sel27 0 pwl(0 0 100p {vdd} {first_move+27*up_step-odd_lead-10p} {vdd} {first_move+27*up_step-odd_lead+10p} 0
+ {down_start+3*down_step-odd_lead-10p} 0 {down_start+3*down_step-odd_lead+10p} {vdd})
Csel27 sel27 0 {1f*wire*cscale}
Vsel28 sel28 0 pwl(0 0 100p {vdd} {first_move+28*up_step-10p} {vdd} {first_move+28*up_step+10p} 0
+ {down_start+2*down_step-10p} 0 {down_start+2*down_step+10p} {vdd})
Csel28 sel28 0 {1f*wire*cscale}
Vsel29 sel29 0 pwl(0 0 100p {vdd} {first_move+29*up_step-odd_lead-10p} {vdd} {first_move+29*up_step-odd_lead+10p} 0
+ {down_start+1*down_step-odd_lead-10p} 0 {down_start+1*down_step-odd_lead+10p} {vdd})
Csel29 sel29 0 {1f*wire*cscale}
Vsel30 sel30 0 pwl(0 0 100p {vdd} {first_move+30*up_step-10p} {vdd} {first_move+30*up_step+10p} 0
+ {down_start-10p} 0 {down_start+10p} {vdd})
Csel30 sel30 0 {1f*wire*cscale}
Vsel31 sel31 0 pwl(0 0 100p {vdd})
Csel31 sel31 0 {1f*wire*cscale}

.save v(vddl) v(in) v(out) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10)
.save v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22)
.save v(sel23) v(sel24) v(sel25) v(sel26) v(sel27) v(sel28) v(sel29) v(sel30)
.save v(xline.fwd0) v(xline.fwd1) v(xline.fwd2) v(xline.fwd3) v(xline.fwd4) v(xline.fwd5) v(xline.fwd6)
.save v(xline.fwd7) v(xline.fwd8) v(xline.fwd9) v(xline.fwd10) v(xline.fwd11) v(xline.fwd12) v(xline.fwd13)
.save v(xline.fwd14) v(xline.fwd15) v(xline.fwd16) v(xline.fwd17) v(xline.fwd18) v(xline.fwd19) v(xline.fwd20)
.save v(xline.fwd21) v(xline.fwd22) v(xline.fwd23) v(xline.fwd24) v(xline.fwd25) v(xline.fwd26) v(xline.fwd27)
.save v(xline.fwd28) v(xline.fwd29) v(xline.fwd30)

.tran 1p {measure_end+2p} 0 1p

.control
run

* Find the line edges by linear interpolation
* The window opens and closes at code 0 just before a rising input edge. Output edges count
* from the first rising one in it, so a late falling edge left from power-up is not taken.
let mid = vecmax(v(vddl))/2
let vin = v(in)
let vout = v(out)
let n = length(time)
let in_high = vin gt mid
let out_high = vout gt mid
let in_step = in_high[1,n-1] - in_high[0,n-2]
let out_step = out_high[1,n-1] - out_high[0,n-2]
let size = 100
let tin = vector(size)
let tin_fall = vector(size)
let tout = vector(size)
let tout_fall = vector(size)
let tcross = vector(2*size)
let nin = 0
let nin_fall = 0
let nout = 0
let nout_fall = 0
let i = 0
while i < n - 1
  if time[i] >= measure_start
    if time[i+1] > measure_end
      break
    end
    if in_step[i] ne 0
      let cross = time[i] + (mid - vin[i])*(time[i+1] - time[i])/(vin[i+1] - vin[i])
      if in_step[i] > 0
        if nin < size
          let tin[nin] = cross
        end
        let nin = nin + 1
      else
        if nin_fall < size
          let tin_fall[nin_fall] = cross
        end
        let nin_fall = nin_fall + 1
      end
    end
    if out_step[i] > 0 | nout > 0
      if out_step[i] ne 0
        let cross = time[i] + (mid - vout[i])*(time[i+1] - time[i])/(vout[i+1] - vout[i])
        if nout + nout_fall < 2*size
          let tcross[nout + nout_fall] = cross
        end
        if out_step[i] > 0
          if nout < size
            let tout[nout] = cross
          end
          let nout = nout + 1
        else
          if nout_fall < size
            let tout_fall[nout_fall] = cross
          end
          let nout_fall = nout_fall + 1
        end
      end
    end
  end
  let i = i + 1
end
echo "input edges $&nin rising $&nin_fall falling, output edges $&nout rising $&nout_fall falling"

* Check the edge counts
let edges_agree = 0
if nin = nout & nin_fall = nout_fall & nin = nin_fall & nin > 1 & nin <= size
  let edges_agree = 1
else
  echo "output edge count differs from the input, a pulse was lost or added"
end

* Narrowest pulse at the output
let minpulse = 1
let i = 1
while i < min(nout + nout_fall, 2*size)
  let minpulse = min(minpulse, tcross[i] - tcross[i-1])
  let i = i + 1
end

* Group rising edge delays into one level per code
* A later edge within 0.4 of a mean step of the current level belongs to the same code. A
* level also keeps its last settled edge, one whose falling edges before and after took the
* same code. After a move at an even element the first rising edge follows a falling edge
* that went by the old code, and that short or long low pulse shifts its delay, by 0.7 ps
* at ss and by 8 ps at ss with doubled wires.
let level = vector(64)
let settled = 0*vector(64)
let nlev = 0
if edges_agree
  let delays = tout[0,nin-1] - tin[0,nin-1]
  let falls = tout_fall[0,nin-1] - tin_fall[0,nin-1]
  let tolerance = 0.4*(vecmax(delays) - vecmin(delays))/31
  let i = 0
  while i < nin
    let same = 0
    if nlev > 0
      if abs(delays[i] - level[nlev-1]) < tolerance
        let same = 1
      end
    end
    if same = 0
      if nlev = 64
        break
      end
      let nlev = nlev + 1
    end
    let level[nlev-1] = delays[i]
    if i > 0
      if abs(falls[i] - falls[i-1]) < tolerance
        let settled[nlev-1] = delays[i]
      end
    end
    let i = i + 1
  end
end

* Take each code from a settled edge, going up where there is one
let code_delay = 0*vector(32)
let levels_ok = 0
if nlev = 63
  let levels_ok = 1
  let c = 0
  while c < 31
    if level[c+1] <= level[c] | level[61-c] <= level[62-c]
      let levels_ok = 0
    end
    let c = c + 1
  end
  let c = 0
  while c < 32
    if settled[c] > 0
      let code_delay[c] = settled[c]
    else
      let code_delay[c] = settled[62-c]
    end
    if code_delay[c] = 0
      let levels_ok = 0
      echo "code $&c has no settled edge"
    end
    let c = c + 1
  end
else
  echo "the sweep showed $&nlev delay levels instead of 63"
end

* Measure the phase of each move
* Element k samples its select while its input is high, so the phase is the time from the
* sel crossing to the next falling edge at that element's input. Moves 0 to 30 go up and
* 31 to 61 come down, in time order.
let up_phase = 0*vector(31)
let down_phase = 0*vector(31)
let phase_ok = 1
let i = 0
let move = 0
while move < 62
  let k = move
  if move > 30
    let k = 61 - move
  end
  let sel_wave = v(sel$&k)
  if k = 0
    let element_wave = v(in)
  else
    let j = k - 1
    let element_wave = v(xline.fwd$&j)
  end
  let tsel = -1
  while i < n - 1
    let moved = 0
    if move < 31
      if sel_wave[i] >= mid & sel_wave[i+1] < mid
        let moved = 1
      end
    else
      if sel_wave[i] < mid & sel_wave[i+1] >= mid
        let moved = 1
      end
    end
    if moved
      let tsel = time[i] + (mid - sel_wave[i])*(time[i+1] - time[i])/(sel_wave[i+1] - sel_wave[i])
      break
    end
    let i = i + 1
  end
  let tedge = -1
  let e = i + 1
  while e < n - 1
    if element_wave[e] >= mid & element_wave[e+1] < mid
      let tedge = time[e] + (mid - element_wave[e])*(time[e+1] - time[e])/(element_wave[e+1] - element_wave[e])
      break
    end
    let e = e + 1
  end
  if tsel < 0 | tedge < 0
    let phase_ok = 0
  end
  if move < 31
    let up_phase[k] = tedge - tsel
  else
    let down_phase[k] = tedge - tsel
  end
  let move = move + 1
end

* Find the widest phase gap of each sweep
let up_gap = 0
let down_gap = 0
let k = 0
while k < 31
  let up_next = period
  let down_next = period
  let m = 0
  while m < 31
    if m ne k
      let ahead = up_phase[m] - up_phase[k]
      if ahead <= 0
        let ahead = ahead + period
      end
      let up_next = min(up_next, ahead)
      let ahead = down_phase[m] - down_phase[k]
      if ahead <= 0
        let ahead = ahead + period
      end
      let down_next = min(down_next, ahead)
    end
    let m = m + 1
  end
  let up_gap = max(up_gap, up_next)
  let down_gap = max(down_gap, down_next)
  let k = k + 1
end

* Print the delays and phases
if nlev = 63
  let c = 0
  while c < 32
    let up_ps = level[c]*1e12
    let down_ps = level[62-c]*1e12
    let settled_ps = code_delay[c]*1e12
    echo "code $&c delay $&settled_ps ps settled, $&up_ps ps last going up, $&down_ps ps last going down"
    let c = c + 1
  end
end
let k = 0
while k < 31
  let up_ps = up_phase[k]*1e12
  let down_ps = down_phase[k]*1e12
  echo "sel$&k moved $&up_ps ps going up and $&down_ps ps going down before element $&k input fell"
  let k = k + 1
end
let up_gap_ps = up_gap*1e12
let down_gap_ps = down_gap*1e12
echo "widest phase gap $&up_gap_ps ps going up, $&down_gap_ps ps going down"

* Print the figures
if levels_ok
  let span_ps = (code_delay[29] - code_delay[2])*1e12
  let step_min_ps = 1e9
  let step_max_ps = 0
  let c = 2
  while c < 29
    let step = (code_delay[c+1] - code_delay[c])*1e12
    let step_min_ps = min(step_min_ps, step)
    let step_max_ps = max(step_max_ps, step)
    let c = c + 1
  end
  echo "span_ps = $&span_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "step_max_ps = $&step_max_ps"
else
  echo "no delay figures"
end
if edges_agree = 0
  echo "min_pulse_ps = 0"
else
  if phase_ok & up_gap < period/10 & down_gap < period/10
    let min_pulse_ps = minpulse*1e12
    echo "min_pulse_ps = $&min_pulse_ps"
  else
    echo "a sweep left more than a tenth of the period without a move, no pulse figure"
  end
end
.endc
.end
