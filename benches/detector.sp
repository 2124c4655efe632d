Detector balance and memory window at 4.8 GHz

.include $ROOT/spice/ref_delay.sp
.include $ROOT/spice/bbpd.sp

.param period=208.333p edge=25p swing=150m start=100p
.param fb_delay=30p fb_prior=30p

* Supplies
vvss vss 0 0
vvdd vdd vss {vdd}

* Pad clock, each leg vdd/2 +- 75 mV behind 100 ohm
vpad_p pad_p vss pulse({vdd/2-swing/2} {vdd/2+swing/2} {start} {edge} {edge} {period/2-edge} {period})
vpad_n pad_n vss pulse({vdd/2+swing/2} {vdd/2-swing/2} {start} {edge} {edge} {period/2-edge} {period})
rpad_p pad_p ck_p 100
rpad_n pad_n ck_n 100

* Receiver
xrx ck_p ck_n ref vdd vss rx
cw_ref ref vss {1f*wire*cscale}

* Fan-out of ref besides the detector path
Nsync1_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nsync1_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Nsync2_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nsync2_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Ndiv_ck_n vss ref vss vss nmos_rvt l=20n nfin=1
Ndiv_ck_p vdd ref vdd vdd pmos_rvt l=20n nfin=1


* Bare reference shaper straight from ref, loaded as in the replica bench
* Its input has the fins of the coarse line input, which it stands for on ref. Its crossing
* is where fb balances when ref_delay cancels the detector's aperture exactly, pull-ups included.
xshaper_direct ref direct_p direct_n direct_tap vdd vss edge_shaper
Ndirect_d vss direct_p vss vss nmos_rvt l=20n nfin=2
Ndirect_db vss direct_n vss vss nmos_rvt l=20n nfin=2
cw_direct_p direct_p vss {1f*wire*cscale}
cw_direct_n direct_n vss {1f*wire*cscale}
cw_direct_tap direct_tap vss {1f*wire*cscale}
Ndirect_tap_n vss direct_tap vss vss nmos_rvt l=20n nfin=5
Ndirect_tap_p vdd direct_tap vdd vdd pmos_rvt l=20n nfin=5

* Shaped reference
xref_delay ref ref_late vdd vss ref_delay
cw_ref_late ref_late vss {1f*wire*cscale}
xshaper ref_late ref_p ref_n ref_tap vdd vss edge_shaper
cw_ref_p ref_p vss {1f*wire*cscale}
cw_ref_n ref_n vss {1f*wire*cscale}
cw_ref_tap ref_tap vss {1f*wire*cscale}
Nmeas_ref_n vss ref_tap vss vss nmos_rvt l=20n nfin=5
Nmeas_ref_p vdd ref_tap vdd vdd pmos_rvt l=20n nfin=5

* fb source, three cycles at fb_prior and then fb_delay
.param fall0={start+0*period+fb_prior}
.param fall1={start+1*period+fb_prior}
.param fall2={start+2*period+fb_prior}
.param fall3={start+3*period+fb_delay}
.param fall4={start+4*period+fb_delay}
.param fall5={start+5*period+fb_delay}
.param fall6={start+6*period+fb_delay}
.param fall7={start+7*period+fb_delay}
.param fall8={start+8*period+fb_delay}
.param fall9={start+9*period+fb_delay}
.param fall10={start+10*period+fb_delay}
.param fall11={start+11*period+fb_delay}

vfb fb_source vss pwl(0 {vdd}
+ {fall0} {vdd} {fall0+edge} 0 {fall0+period/2} 0 {fall0+period/2+edge} {vdd}
+ {fall1} {vdd} {fall1+edge} 0 {fall1+period/2} 0 {fall1+period/2+edge} {vdd}
+ {fall2} {vdd} {fall2+edge} 0 {fall2+period/2} 0 {fall2+period/2+edge} {vdd}
+ {fall3} {vdd} {fall3+edge} 0 {fall3+period/2} 0 {fall3+period/2+edge} {vdd}
+ {fall4} {vdd} {fall4+edge} 0 {fall4+period/2} 0 {fall4+period/2+edge} {vdd}
+ {fall5} {vdd} {fall5+edge} 0 {fall5+period/2} 0 {fall5+period/2+edge} {vdd}
+ {fall6} {vdd} {fall6+edge} 0 {fall6+period/2} 0 {fall6+period/2+edge} {vdd}
+ {fall7} {vdd} {fall7+edge} 0 {fall7+period/2} 0 {fall7+period/2+edge} {vdd}
+ {fall8} {vdd} {fall8+edge} 0 {fall8+period/2} 0 {fall8+period/2+edge} {vdd}
+ {fall9} {vdd} {fall9+edge} 0 {fall9+period/2} 0 {fall9+period/2+edge} {vdd}
+ {fall10} {vdd} {fall10+edge} 0 {fall10+period/2} 0 {fall10+period/2+edge} {vdd}
+ {fall11} {vdd} {fall11+edge} 0 {fall11+period/2} 0 {fall11+period/2+edge} {vdd})
rfb fb_source fb_drive 100

* Stand-in for the replica's rx output stage and the load on ref_copy
Nrx_out_p fb_in fb_drive vdd vdd pmos_rvt l=20n nfin=10
Nrx_out_n fb_in fb_drive vss vss nmos_rvt l=20n nfin=12
cw_fb_drive fb_drive vss {0.15f*wire*cscale}
Ncopy_load_n vss fb_in vss vss nmos_rvt l=20n nfin=32
Ncopy_load_p vdd fb_in vdd vdd pmos_rvt l=20n nfin=17
cw_fb_in fb_in vss {1f*wire*cscale}

* Drive fb through an outbuf with the replica's trim load
xoutbuf fb_in fb vdd vss outbuf
ctrim fb vss {8.14f*cscale}
cw_fb fb vss {1f*wire*cscale}
Nmeas_start_n vss fb vss vss nmos_rvt l=20n nfin=5
Nmeas_start_p vdd fb vdd vdd pmos_rvt l=20n nfin=5

* Detector
xbbpd ref_p ref_n fb ref late vdd vss bbpd
cw_late late vss {1f*wire*cscale}

.option klu

* Every run starts from zero
* With the receiver's input pairs split into copies ngspice can miss the operating point at its
* tail nodes. The first fb edge read comes three cycles after the pad clock starts.
.control
set numdgt=12
let period = 208.333e-12
let start = 100e-12
let step_max = 0.5e-12
let t_test = start + 3 * period
let t_read = start + 4 * period
let t_short = t_read + 2e-12
let good = 1
let every_figure = 1

* Place fb on the shaped reference crossing
alterparam fb_delay = 30e-12
alterparam fb_prior = 30e-12
reset
tran $&step_max $&t_short 0 $&step_max uic
let m_half = v(vdd)[0] / 2
let m_shaped = -1
let m_fb = -1
meas tran m_shaped when v(ref_p)=v(ref_n) rise=1 td=$&t_test
meas tran m_fb when v(fb)=$&m_half rise=1 td=$&t_test
let m_lag = m_fb - m_shaped
set half_s = "$&m_half"
set lag_s = "$&m_lag"
let m_found = (m_shaped gt 0) * (m_fb gt 0)
set found_s = "$&m_found"
destroy all
let half = $half_s
let centre = 30e-12 - ($lag_s)
if $found_s = 0
  let good = 0
end
echo "detector bench: fb lags the shaped reference by $lag_s s at 30 ps delay"

* Bisect the balance at a steady phase, then after late and after early decisions
let stage = 0
let step = 0
let lo = centre - 16e-12
let hi = centre + 16e-12
let steps = 7
let lag_lo = 0
let lag_hi = 0
let direct_lo = 0
let direct_hi = 0
let balance = vector(3)
let balance_lag = vector(3)
let balance_direct = vector(3)
while stage < 3 and good > 0
  if step = 0
    let x = lo
  else
    if step = 1
      let x = hi
    else
      let x = (lo + hi) / 2
    end
  end
  let prior = x
  if stage = 1
    let prior = centre + 1e-12
  end
  if stage = 2
    let prior = centre - 1e-12
  end
  alterparam fb_delay = $&x
  alterparam fb_prior = $&prior
  reset
  tran $&step_max $&t_short 0 $&step_max uic
  let m_decision = -1
  let m_shaped = -1
  let m_fb = -1
  meas tran m_decision find v(xbbpd.decision) at=$&t_read
  meas tran m_shaped when v(ref_p)=v(ref_n) rise=1 td=$&t_test
  meas tran m_fb when v(fb)=$&half rise=1 td=$&t_test
  let m_direct = -1
  meas tran m_direct when v(direct_p)=v(direct_n) rise=1 td=$&t_test
  let m_lag = m_fb - m_shaped
  let m_lag_direct = m_fb - m_direct
  set decision_s = "$&m_decision"
  set lag_s = "$&m_lag"
  set lag_direct_s = "$&m_lag_direct"
  let m_found = (m_shaped gt 0) * (m_fb gt 0) * (m_direct gt 0) * (m_decision gt -0.5)
  set found_s = "$&m_found"
  destroy all
  if $found_s = 0
    let good = 0
  end
  let lag = $lag_s
  let lag_direct = $lag_direct_s
  let late = ($decision_s) gt half

  * Keep the bracket on an early and a late decision
  if step = 0 and late > 0
    let good = 0
  end
  if step = 1 and late = 0
    let good = 0
  end
  if late > 0
    let hi = x
    let lag_hi = lag
    let direct_hi = lag_direct
  else
    let lo = x
    let lag_lo = lag
    let direct_lo = lag_direct
  end
  let step = step + 1
  echo "detector bench: stage $&stage run $&step, fb lag $&lag s, late $&late"

  * Close the stage and bracket the next one around its balance
  if step = steps + 2
    let balance[stage] = (lo + hi) / 2
    let balance_lag[stage] = (lag_lo + lag_hi) / 2
    let balance_direct[stage] = (direct_lo + direct_hi) / 2
    if stage = 0
      let centre = balance[0]
    end
    let stage = stage + 1
    let step = 0
    let lo = centre - 0.3e-12
    let hi = centre + 0.3e-12
    let steps = 9
  end
end

* Time the decision 1 ps past the balance, after an early decision
if good > 0 and every_figure > 0
  let middle = (balance[1] + balance[2]) / 2
  let x = middle + 1e-12
  let prior = centre - 1e-12
  alterparam fb_delay = $&x
  alterparam fb_prior = $&prior
  reset
  tran $&step_max $&t_short 0 $&step_max uic
  let m_fb = -1
  let m_decision = -1
  meas tran m_fb when v(fb)=$&half rise=1 td=$&t_test
  meas tran m_decision when v(xbbpd.decision)=$&half rise=1 td=$&t_test
  let m_ref = -1
  let m_shaped = -1
  meas tran m_ref when v(ref)=$&half rise=1 td=$&t_test
  meas tran m_shaped when v(ref_p)=v(ref_n) rise=1 td=$&t_test
  let m_resolve = m_decision - m_fb
  let m_sref = m_shaped - m_ref
  set resolve_s = "$&m_resolve"
  set sref_s = "$&m_sref"
  let m_found = (m_decision gt 0) * (m_fb gt 0) * (m_ref gt 0) * (m_shaped gt 0)
  set found_s = "$&m_found"
  destroy all
  if $found_s = 0
    let good = 0
  end
  let resolve = $resolve_s
  let sref = $sref_s
end

* Count alternations over nine decisions at a steady phase on the balance
if good > 0 and every_figure > 0
  alterparam fb_delay = $&middle
  alterparam fb_prior = $&middle
  reset
  let t_long = start + 11 * period + 2e-12
  tran $&step_max $&t_long 0 $&step_max uic
  let m_decisions = vector(9)
  let k = 0
  while k < 9
    let m_at = start + (k + 3) * period
    let m_one = -1
    meas tran m_one find v(xbbpd.decision) at=$&m_at
    let m_decisions[k] = m_one
    let k = k + 1
  end
  set decisions_s = ( $&m_decisions )
  destroy all
  let alternations = 0
  let count_late = 0
  let last = -1
  foreach value $decisions_s
    if $value < -0.5
      let good = 0
    end
    let late = $value gt half
    let count_late = count_late + late
    if last >= 0 and late ne last
      let alternations = alternations + 1
    end
    let last = late
  end
end

* Print the figures only if every run found its edges
if good > 0 and every_figure < 1
  let offset_ps = (balance_lag[1] + balance_lag[2]) / 2 * 1e12
  echo "offset_ps = $&offset_ps"
end
if good > 0 and every_figure > 0
  let offset_ps = (balance_lag[1] + balance_lag[2]) / 2 * 1e12
  let window_ps = abs(balance_lag[1] - balance_lag[2]) * 1e12
  let resolve_ps = resolve * 1e12
  let residual_ps = (balance_direct[1] + balance_direct[2]) / 2 * 1e12
  let sref_ps = sref * 1e12
  echo "offset_ps = $&offset_ps"
  echo "window_ps = $&window_ps"
  echo "residual_ps = $&residual_ps"
  echo "sref_ps = $&sref_ps"
  echo "resolve_ps = $&resolve_ps"
  echo "alternations = $&alternations"
  echo "late_decisions = $&count_late"
else
  echo "detector bench: a run failed or the balance was not bracketed, no figures printed"
end
.endc

.end
