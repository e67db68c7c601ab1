* deskew block bench: every code with the steady 4 GHz strobe after 8 UI of static input
.include header.spice
.include cells.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0

* supplies: the cell alone on vsup
vsup vdd 0 {vdd}
vdrv vdrive 0 {vdd}

* strobe: low for 8 UI, then toggling at 4 GHz through a two-stage driver
vstrobe src 0 pulse(0 {vdd} 1n 15p 15p 110p 250p)
Ndrive1_p mid src vdrive vdrive pmos_lvt l=21n nfin=2
Ndrive1_n mid src 0 0 nmos_lvt l=21n nfin=2
Ndrive2_p sl_delayed mid vdrive vdrive pmos_lvt l=21n nfin=3
Ndrive2_n sl_delayed mid 0 0 nmos_lvt l=21n nfin=2
cmid mid 0 {0.3f*wire_scale*cap_scale}
cwire sl_delayed 0 {2f*wire_scale*cap_scale}

* static code inputs
vc0 code0 0 {c0*vdd}
vc1 code1 0 {c1*vdd}
vc2 code2 0 {c2*vdd}
vc3 code3 0 {c3*vdd}
vc4 code4 0 {c4*vdd}

x1 sl_delayed code0 code1 code2 code3 code4 sl_copy slb_copy vdd 0 deskew

* steering XNOR and demux clock with their wire
cload_t sl_copy 0 {3f*cap_scale}
cload_c slb_copy 0 {3f*cap_scale}

.control
set num_threads=1
let rise_ps = vector(32)
let fall_ps = vector(32)
let skew_ps = vector(32)
let supply_ua = vector(32)
let swing_min = vector(32)
let edge_ps = vector(32)
let code = 0
while code < 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  alterparam c3 = $&bit3
  alterparam c4 = $&bit4
  reset
  * the floating plates of open switches have no operating point, so start from zero
  tran 1p 3n uic
  let half = v(vdd)[0] / 2
  * sixth edges after 0.9 ns: 10 UI into the toggling
  meas tran rise trig v(sl_delayed) val=$&half rise=6 td=0.9n targ v(sl_copy) val=$&half rise=6 td=0.9n
  meas tran fall trig v(sl_delayed) val=$&half fall=6 td=0.9n targ v(sl_copy) val=$&half fall=6 td=0.9n
  meas tran cross trig v(sl_delayed) val=$&half rise=6 td=0.9n targ v(slb_copy) val=$&half fall=6 td=0.9n
  meas tran idd avg i(vsup) from=2n to=3n
  let low10 = 0.1 * v(vdd)[0]
  let high90 = 0.9 * v(vdd)[0]
  meas tran edge trig v(sl_delayed) val=$&low10 rise=6 td=0.9n targ v(sl_delayed) val=$&high90 rise=6 td=0.9n
  let edge_ps[code] = edge * 1e12
  let swing = vector(8)
  let index = 0
  foreach node stage1 stage2 stage3 stage4 stage5 stage6 stage7 stage8
    meas tran node_low min v(x1.$node) from=2n to=3n
    meas tran node_high max v(x1.$node) from=2n to=3n
    let swing[index] = (node_high - node_low) / v(vdd)[0]
    let index = index + 1
  end
  let rise_ps[code] = rise * 1e12
  let fall_ps[code] = fall * 1e12
  let skew_ps[code] = (cross - rise) * 1e12
  let supply_ua[code] = -idd * 1e6
  let swing_min[code] = vecmin(swing)
  destroy all
  let code = code + 1
end

let steps_rise = rise_ps[1,31] - rise_ps[0,30]
let steps_fall = fall_ps[1,31] - fall_ps[0,30]
let step_min_ps = min(vecmin(steps_rise), vecmin(steps_fall))
let step_max_ps = max(vecmax(steps_rise), vecmax(steps_fall))
let range_ps = min(rise_ps[31] - rise_ps[0], fall_ps[31] - fall_ps[0])
let range_rise_ps = rise_ps[31] - rise_ps[0]
let range_fall_ps = fall_ps[31] - fall_ps[0]
let delay_code0_ps = (rise_ps[0] + fall_ps[0]) / 2
let delay_code16_ps = (rise_ps[16] + fall_ps[16]) / 2
let delay_code16_rise_ps = rise_ps[16]
let delay_code16_fall_ps = fall_ps[16]
let idd_ua = supply_ua[16]
let idd_code31_ua = supply_ua[31]
let copy_skew_max_ps = vecmax(abs(skew_ps))
let node_swing_min_pct = 100 * vecmin(swing_min)
let input_edge_ps = edge_ps[16]

echo "code  rise_ps  fall_ps  copy_skew_ps  idd_ua  node_swing"
let k = 0
while k < 32
  let r = rise_ps[k]
  let f = fall_ps[k]
  let s = skew_ps[k]
  let i = supply_ua[k]
  let w = swing_min[k]
  echo "code $&k: $&r $&f $&s $&i $&w"
  let k = k + 1
end
print step_min_ps step_max_ps range_ps range_rise_ps range_fall_ps
print delay_code0_ps delay_code16_ps delay_code16_rise_ps delay_code16_fall_ps
print idd_ua idd_code31_ua copy_skew_max_ps node_swing_min_pct input_edge_ps
.endc
.end
