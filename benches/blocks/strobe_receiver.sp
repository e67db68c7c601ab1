* strobe_receiver: 4 GHz strobe after the static preamble, codes 16 and 17, dc trim sweep over every code
.include header.spice
.include cells.spice

.param ui=125p start={8*ui} omega={6.283185*4e9} settle=150p
.param t0=0 t1=0 t2=0 t3=0 t4=1 dcmode=0

vdd vdd 0 {vdd}

* rx nodes of the two strobe terminations, 40 ohm source each
* dcmode holds both at the toggling common mode, split by vshift, for the trip point sweep
vshift shift 0 0
bdrive_t drive_t 0 v = dcmode ? vdd-0.06+v(shift)/2 : (time < start ? vdd-0.12 : vdd-0.06-0.03*cos(omega*(time-start))-0.03*exp(-(time-start)/settle))
bdrive_c drive_c 0 v = dcmode ? vdd-0.06-v(shift)/2 : (time < start ? vdd : vdd-0.06+0.03*cos(omega*(time-start))+0.03*exp(-(time-start)/settle))
rsource_t drive_t strobe_t {40*res_scale}
rsource_c drive_c strobe_c {40*res_scale}

vtrim0 trim0 0 {vdd*t0}
vtrim1 trim1 0 {vdd*t1}
vtrim2 trim2 0 {vdd*t2}
vtrim3 trim3 0 {vdd*t3}
vtrim4 trim4 0 {vdd*t4}

xdut strobe_t strobe_c trim0 trim1 trim2 trim3 trim4 sl slb vdd 0 strobe_receiver

* gate_delay input, measured at about 1 fF
cload_t sl 0 {1f*cap_scale}
cload_c slb 0 {1f*cap_scale}

* differential probes
bprobe_in diff_in 0 v = v(strobe_t)-v(strobe_c)
bprobe_out diff_out 0 v = v(sl)-v(slb)

.control
set num_threads=1
op
let half_supply = 0.5*v(vdd)
set half = "$&half_supply"

* delay, duty and swing at code 16
tran 1p 4n
meas tran rise_at trig v(diff_in) val=0 td=2.5n rise=1 targ v(diff_out) val=0 td=2.5n rise=1
meas tran fall_at trig v(diff_in) val=0 td=2.5n fall=1 targ v(diff_out) val=0 td=2.5n fall=1
meas tran sl_up when v(sl)=$half td=2.5n rise=1
meas tran sl_down when v(sl)=$half td=2.5n fall=1
meas tran sl_next when v(sl)=$half td=2.5n rise=2
meas tran sl_fifth when v(sl)=$half td=2.5n rise=5
meas tran slb_down when v(slb)=$half td=2.5n fall=1
meas tran slb_fifth when v(slb)=$half td=2.5n fall=5
meas tran sl_high max v(sl) from=2.5n to=4n
meas tran sl_low min v(sl) from=2.5n to=4n
meas tran slb_high max v(slb) from=2.5n to=4n
meas tran slb_low min v(slb) from=2.5n to=4n
meas tran supply avg i(vdd) from=2n to=4n
let delay_rise_ps = rise_at*1e12
let delay_fall_ps = fall_at*1e12
let duty_pct = 100*(sl_down-sl_up)/(sl_next-sl_up)
let cross_skew_ps = (slb_down-sl_up)*1e12
let sl_period_ps = (sl_fifth-sl_up)*0.25e12
let slb_period_ps = (slb_fifth-slb_down)*0.25e12
let sl_swing_pct = 100*(sl_high-sl_low)/(2*$half)
let slb_swing_pct = 100*(slb_high-slb_low)/(2*$half)
let idd_ua = -supply*1e6
print delay_rise_ps delay_fall_ps duty_pct cross_skew_ps sl_period_ps slb_period_ps sl_swing_pct slb_swing_pct idd_ua

* A check whose figures are missing stays at 0 and fails.
let full_swing = 0
let full_swing = (sl_swing_pct ge 90) and (slb_swing_pct ge 90)
if full_swing eq 0
  echo "error: sl or slb stops short of the rails"
end
let every_edge = 0
let every_edge = (abs(sl_period_ps-250) lt 2.5) and (abs(slb_period_ps-250) lt 2.5)
if every_edge eq 0
  echo "error: sl or slb misses strobe edges"
end
set rise_code16 = "$&rise_at"

* one code up moves the two crossings of sl apart
alterparam t0=1
reset
tran 1p 4n
meas tran rise_at trig v(diff_in) val=0 td=2.5n rise=1 targ v(diff_out) val=0 td=2.5n rise=1
meas tran sl_up when v(sl)=$half td=2.5n rise=1
meas tran sl_down when v(sl)=$half td=2.5n fall=1
meas tran sl_next when v(sl)=$half td=2.5n rise=2
let duty_code17_pct = 100*(sl_down-sl_up)/(sl_next-sl_up)
let shift_ps_per_code = (rise_at-$rise_code16)*1e12
print duty_code17_pct shift_ps_per_code

* input-referred trip point at every code
* Each sweep makes its own plot, so a trip that is not found leaves no stale value behind.
alterparam dcmode=1
setplot const
let trips = 0*vector(32)
let found = 0
let code = 0
while code lt 32
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  let bit3 = floor(code/8) % 2
  let bit4 = floor(code/16) % 2
  alterparam t0=$&bit0
  alterparam t1=$&bit1
  alterparam t2=$&bit2
  alterparam t3=$&bit3
  alterparam t4=$&bit4
  reset
  dc vshift -0.1 0.1 0.25m
  meas dc trip when v(sl)=$half
  set sweep = $curplot
  setplot const
  let trips[code] = 1000*{$sweep}.trip
  let found = found+1+0*{$sweep}.trip
  let code = code+1
end
print trips
let offset_code0_mv = trips[0]
let offset_code16_mv = trips[16]
let offset_code31_mv = trips[31]
let trim_below_mv = trips[16]-trips[0]
let trim_above_mv = trips[31]-trips[16]
let trim_step_mv = (trips[31]-trips[0])/31
let steps = trips[1,31]-trips[0,30]
let trim_step_min_mv = vecmin(steps)
let trim_step_max_mv = vecmax(steps)
print offset_code0_mv offset_code16_mv offset_code31_mv trim_below_mv trim_above_mv trim_step_mv trim_step_min_mv trim_step_max_mv
if found ne 32
  echo "error: the trip point is missing at some codes"
end
let monotonic = 0
let monotonic = trim_step_min_mv gt 0
if monotonic eq 0
  echo "error: the trim is not monotonic"
end
let trim_range = 0
let trim_range = (trim_below_mv ge 30) and (trim_above_mv ge 30)
if trim_range eq 0
  echo "error: the trim covers less than 30 mV on one side of code 16"
end
quit
.endc
.end
