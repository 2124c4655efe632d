Replica offset at 4.8 GHz

.include $ROOT/spice/replica.sp

.param period=208.333p edge=25p swing=150m

* Supplies
vvss vss 0 0
vvdd vdd vss {vdd}

* Pad clock, each leg vdd/2 +- 75 mV behind 100 ohm
vpad_p pad_p vss pulse({vdd/2-swing/2} {vdd/2+swing/2} 100p {edge} {edge} {period/2-edge} {period})
vpad_n pad_n vss pulse({vdd/2+swing/2} {vdd/2-swing/2} 100p {edge} {edge} {period/2-edge} {period})
rpad_p pad_p ck_p 100
rpad_n pad_n ck_n 100

* Receiver
xrx ck_p ck_n ref vdd vss rx
cw_ref ref vss {1f*wire*cscale}

* Fan-out of ref as gate loads
Nbbpd_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nbbpd_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Nbbpd_before_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nbbpd_before_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Nsync1_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nsync1_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Nsync2_clk_n vss ref vss vss nmos_rvt l=20n nfin=8
Nsync2_clk_p vdd ref vdd vdd pmos_rvt l=20n nfin=3
Ndiv_ck_n vss ref vss vss nmos_rvt l=20n nfin=1
Ndiv_ck_p vdd ref vdd vdd pmos_rvt l=20n nfin=1


* Shaped reference and its loads
xshaper ref ref_p ref_n ref_tap vdd vss edge_shaper
cw_ref_p ref_p vss {1f*wire*cscale}
cw_ref_n ref_n vss {1f*wire*cscale}
cw_ref_tap ref_tap vss {1f*wire*cscale}
Nbbpd_d vss ref_p vss vss nmos_rvt l=20n nfin=2
Nbbpd_db vss ref_n vss vss nmos_rvt l=20n nfin=2
Nmeas_ref_n vss ref_tap vss vss nmos_rvt l=20n nfin=5
Nmeas_ref_p vdd ref_tap vdd vdd pmos_rvt l=20n nfin=5

* Stand-in for the coarse and fine line, an inverter pair from ref
* Its first stage has the fins of a nand_step input, so it doubles as the coarse line load on ref,
* and its second stage has the size of the fine_line output stage.
Nline1_p line_mid ref vdd vdd pmos_rvt l=20n nfin=5
Nline1_n line_mid ref vss vss nmos_rvt l=20n nfin=5
Nline2_p line_out line_mid vdd vdd pmos_rvt l=20n nfin=12
Nline2_n line_out line_mid vss vss nmos_rvt l=20n nfin=6
cw_line_mid line_mid vss {0.15f*wire*cscale}
cw_line_out line_out vss {1f*wire*cscale}

* Output buffer into the next stage, 8 fF and an INVx4 input
* The INVx4_ASAP7_75t_R input is its four 3-fin devices of each type, lumped into one gate each.
xoutbuf line_out dqs_out vdd vss outbuf
cw_dqs_out dqs_out vss {1f*wire*cscale}
cnext dqs_out vss {8f*cscale}
Nnext_n vss dqs_out vss vss nmos_rvt l=20n nfin=12
Nnext_p vdd dqs_out vdd vdd pmos_rvt l=20n nfin=12

* Replica and the fan-out of fb
xreplica line_out fb vdd vdd vss replica
cw_fb fb vss {1f*wire*cscale}
Nbbpd_fb_n vss fb vss vss nmos_rvt l=20n nfin=8
Nbbpd_fb_p vdd fb vdd vdd pmos_rvt l=20n nfin=5
Nmeas_start_n vss fb vss vss nmos_rvt l=20n nfin=5
Nmeas_start_p vdd fb vdd vdd pmos_rvt l=20n nfin=5

* Use KLU
* The default sparse solver loses the time step at ss on the many gate-load devices.
.option klu

* Start from zero
* With the receivers' input pairs split into copies ngspice can miss the operating point at
* their tail nodes, so the run starts from zero volts and reads only settled edges.
.tran 0.5p 2.3n 0 0.5p uic

.control
run

* Average four settled rising edges
let first = 6
let count = 4
let half = v(vdd)[0] / 2
let good = 1
let sum_offset = 0
let sum_d1 = 0
let sum_d2 = 0
let sum_des = 0
let k = 0
while k < count
  let nrise = first + k
  let t_ck = -1
  let t_ref = -1
  let t_shaped = -1
  let t_line = -1
  let t_dqs = -1
  let t_fb = -1
  meas tran t_ck when v(ck_p)=v(ck_n) rise=$&nrise
  meas tran t_ref when v(ref)=$&half rise=1 td=$&t_ck
  meas tran t_shaped when v(ref_p)=v(ref_n) rise=1 td=$&t_ref
  meas tran t_line when v(line_out)=$&half rise=1 td=$&t_ref
  meas tran t_dqs when v(dqs_out)=$&half rise=1 td=$&t_line
  meas tran t_fb when v(fb)=$&half rise=1 td=$&t_line
  if t_ck < 0 or t_ref < 0 or t_shaped < 0 or t_line < 0 or t_dqs < 0 or t_fb < 0
    let good = 0
  end
  let d1 = t_ref - t_ck
  let d2 = t_dqs - t_line
  let des = t_shaped - t_ref
  let sum_offset = sum_offset + (t_fb - t_line) - des - (d1 + d2)
  let sum_d1 = sum_d1 + d1
  let sum_d2 = sum_d2 + d2
  let sum_des = sum_des + des
  let k = k + 1
end

* Print the figures only if every edge was found
if good > 0
  let offset_ps = sum_offset / count * 1e12
  let d1_ps = sum_d1 / count * 1e12
  let d2_ps = sum_d2 / count * 1e12
  let des_ps = sum_des / count * 1e12
  echo "offset_ps = $&offset_ps"
  echo "d1_ps = $&d1_ps"
  echo "d2_ps = $&d2_ps"
  echo "des_ps = $&des_ps"
else
  echo "replica bench: an edge was not found, no figures printed"
end
.endc

.end
