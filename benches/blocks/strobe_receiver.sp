* strobe_receiver: 4 GHz strobe after the static preamble, codes 16 and 17, dc trim sweep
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

tran 1p 4n
meas tran rise_at trig v(diff_in) val=0 td=2.5n rise=1 targ v(diff_out) val=0 td=2.5n rise=1
meas tran fall_at trig v(diff_in) val=0 td=2.5n fall=1 targ v(diff_out) val=0 td=2.5n fall=1
meas tran sl_up when v(sl)=$half td=2.5n rise=1
meas tran sl_down when v(sl)=$half td=2.5n fall=1
meas tran sl_next when v(sl)=$half td=2.5n rise=2
meas tran slb_down when v(slb)=$half td=2.5n fall=1
meas tran supply avg i(vdd) from=2n to=4n
let delay_rise_ps = rise_at*1e12
let delay_fall_ps = fall_at*1e12
let duty_pct = 100*(sl_down-sl_up)/(sl_next-sl_up)
let cross_skew_ps = (slb_down-sl_up)*1e12
let idd_ua = -supply*1e6
print delay_rise_ps delay_fall_ps duty_pct cross_skew_ps idd_ua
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

* input-referred trip point at codes 0, 16 and 31
alterparam dcmode=1
alterparam t0=0
alterparam t4=0
reset
dc vshift -0.08 0.08 0.25m
meas dc trip when v(sl)=$half
let offset_code0_mv = trip*1000
set offset_code0 = "$&offset_code0_mv"
alterparam t4=1
reset
dc vshift -0.08 0.08 0.25m
meas dc trip when v(sl)=$half
let offset_code16_mv = trip*1000
print offset_code16_mv
alterparam t0=1
alterparam t1=1
alterparam t2=1
alterparam t3=1
reset
dc vshift -0.08 0.08 0.25m
meas dc trip when v(sl)=$half
let offset_code31_mv = trip*1000
let trim_step_mv = (offset_code31_mv-$offset_code0)/31
let offset_code0_mv = $offset_code0
print offset_code0_mv offset_code31_mv trim_step_mv
quit
.endc
.end
