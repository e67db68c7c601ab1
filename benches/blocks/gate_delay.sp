* gate_delay: 4 GHz strobe copies into the byte wire, gate fine codes, rclk divider
.include header.spice
.include cells.spice

.param ui=125p start={8*ui} stop={start+18*ui} edge=15p
.param f0=0 f1=0 f2=0

vdd vdd 0 {vdd}

* strobe drivers: 8 UI static (sl low), 18 UI at 4 GHz, then static again
bwave_t wave_t 0 v = (time > start && time < stop) ? vdd*max(0, min(1, min((time-start-2*ui*floor((time-start)/(2*ui)))/edge, (ui+edge-(time-start-2*ui*floor((time-start)/(2*ui))))/edge))) : 0
bwave_c wave_c 0 v = vdd-v(wave_t)
ndrive_tp sl wave_c vdd vdd pmos_lvt l=21n nfin=6 asej=5346e-18 adej=5346e-18 psej=228n pdej=228n
ndrive_tn sl wave_c 0 0 nmos_lvt l=21n nfin=11 asej=9801e-18 adej=9801e-18 psej=363n pdej=363n
ndrive_cp slb wave_t vdd vdd pmos_lvt l=21n nfin=6 asej=5346e-18 adej=5346e-18 psej=228n pdej=228n
ndrive_cn slb wave_t 0 0 nmos_lvt l=21n nfin=11 asej=9801e-18 adej=9801e-18 psej=363n pdej=363n

* gate_in from the logic: rises in the static preamble, falls in the static postamble
vgate_src gate_src 0 pulse({vdd} 0 0.2n 20p 20p {stop+0.2n} 20n)
ndrive_gp gate_in gate_src vdd vdd pmos_lvt l=21n nfin=3 asej=2673e-18 adej=2673e-18 psej=147n pdej=147n
ndrive_gn gate_in gate_src 0 0 nmos_lvt l=21n nfin=2 asej=1782e-18 adej=1782e-18 psej=120n pdej=120n

vfine0 fine0 0 {vdd*f0}
vfine1 fine1 0 {vdd*f1}
vfine2 fine2 0 {vdd*f2}

xdut sl slb gate_in fine0 fine1 fine2 sl_delayed slb_delayed gate rclk vdd 0 gate_delay

* byte wire for each strobe copy: 200 um each way in 20 um sections, four deskew inputs per side
.subckt strobe_wire near far vss
r1 near w1 {60*res_scale*wire_scale}
c1 w1 vss {4f*cap_scale*wire_scale}
r2 w1 w2 {60*res_scale*wire_scale}
c2 w2 vss {4f*cap_scale*wire_scale}
cdeskew2 w2 vss {1f*cap_scale}
r3 w2 w3 {60*res_scale*wire_scale}
c3 w3 vss {4f*cap_scale*wire_scale}
r4 w3 w4 {60*res_scale*wire_scale}
c4 w4 vss {4f*cap_scale*wire_scale}
cdeskew4 w4 vss {1f*cap_scale}
r5 w4 w5 {60*res_scale*wire_scale}
c5 w5 vss {4f*cap_scale*wire_scale}
r6 w5 w6 {60*res_scale*wire_scale}
c6 w6 vss {4f*cap_scale*wire_scale}
cdeskew6 w6 vss {1f*cap_scale}
r7 w6 w7 {60*res_scale*wire_scale}
c7 w7 vss {4f*cap_scale*wire_scale}
r8 w7 w8 {60*res_scale*wire_scale}
c8 w8 vss {4f*cap_scale*wire_scale}
r9 w8 w9 {60*res_scale*wire_scale}
c9 w9 vss {4f*cap_scale*wire_scale}
r10 w9 far {60*res_scale*wire_scale}
c10 far vss {4f*cap_scale*wire_scale}
cdeskew10 far vss {1f*cap_scale}
.ends
xwire_tl sl_delayed sl_far_left 0 strobe_wire
xwire_tr sl_delayed sl_far 0 strobe_wire
xwire_cl slb_delayed slb_far_left 0 strobe_wire
xwire_cr slb_delayed slb_far 0 strobe_wire

* read gate wire: 400 um in 40 um sections, 24 gate loads of 0.5 fF spread along it
.subckt gate_wire near far vss
r1 near w1 {120*res_scale*wire_scale}
c1 w1 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r2 w1 w2 {120*res_scale*wire_scale}
c2 w2 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r3 w2 w3 {120*res_scale*wire_scale}
c3 w3 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r4 w3 w4 {120*res_scale*wire_scale}
c4 w4 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r5 w4 w5 {120*res_scale*wire_scale}
c5 w5 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r6 w5 w6 {120*res_scale*wire_scale}
c6 w6 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r7 w6 w7 {120*res_scale*wire_scale}
c7 w7 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r8 w7 w8 {120*res_scale*wire_scale}
c8 w8 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r9 w8 w9 {120*res_scale*wire_scale}
c9 w9 vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
r10 w9 far {120*res_scale*wire_scale}
c10 far vss {8f*cap_scale*wire_scale+1.2f*cap_scale}
.ends
xwire_gate gate gate_far 0 gate_wire

* FIFO write clock
cfifo rclk 0 {5f*cap_scale}

.control
set num_threads=1
op
let half_supply = 0.5*v(vdd)
set half = "$&half_supply"
let low_supply = 0.2*v(vdd)
set low = "$&low_supply"
let high_supply = 0.8*v(vdd)
set high = "$&high_supply"
let tenth_supply = 0.1*v(vdd)
set tenth = "$&tenth_supply"
let ninety_supply = 0.9*v(vdd)
set ninety = "$&ninety_supply"
let dip_supply = 0.85*v(vdd)
set dip_limit = "$&dip_supply"
let bump_supply = 0.15*v(vdd)
set bump_limit = "$&bump_supply"

* code 0 holds the divider's dynamic node longest before the first strobe edge
tran 1p 4.6n 0 1p
meas tran sl_in when v(sl)=$half td=2n rise=1
meas tran sl_out when v(sl_far)=$half td=2n rise=1
meas tran sl_in_f when v(sl)=$half td=2n fall=1
meas tran sl_out_f when v(sl_far)=$half td=2n fall=1
meas tran far_20 when v(sl_far)=$low td=2n rise=1
meas tran far_80 when v(sl_far)=$high td=2n rise=1
meas tran farb_80 when v(slb_far)=$high td=2n fall=1
meas tran farb_20 when v(slb_far)=$low td=2n fall=1
meas tran slb_out_f when v(slb_far)=$half td=2n fall=1
meas tran slb_in_f when v(slb)=$half td=2n fall=1
meas tran supply avg i(vdd) from=1.5n to=3n
let sl_delay_ps = (sl_out-sl_in)*1e12
let sl_delay_fall_ps = (sl_out_f-sl_in_f)*1e12
let far_edge_ps = (far_80-far_20)*1e12
let far_edge_fall_ps = (farb_20-farb_80)*1e12
let added_skew_ps = (slb_out_f-sl_out-slb_in_f+sl_in)*1e12
let idd_ua = -supply*1e6
print sl_delay_ps sl_delay_fall_ps far_edge_ps far_edge_fall_ps added_skew_ps idd_ua

* rclk: low through the two blanked strobe cycles and one more, then up once after every
* second sl rise from the fourth, with the slow stage's delay, and low again after the gate falls
let rclk_ok = 1
meas tran early max v(rclk) from=0 to=1n
if early > $tenth
  let rclk_ok = 0
end
let k = 1
while k <= 3
  let j = 2*k+2
  let sl_rise = -1
  let rclk_rise = -1
  meas tran sl_rise when v(sl)=$half rise=$&j
  meas tran rclk_rise when v(rclk)=$half rise=$&k
  let lag = rclk_rise-sl_rise
  if lag < 0
    let rclk_ok = 0
  end
  if lag > 250e-12
    let rclk_ok = 0
  end
  let k = k+1
end
let rclk_lag_ps = lag*1e12
meas tran gate_fall when v(gate)=$half fall=1
print rclk_ok rclk_lag_ps

* the falling gate must leave rclk low
let rclk_reset_ok = 1
let reset_at = gate_fall+150e-12
meas tran late max v(rclk) from=$&reset_at to=4.6n
if late > $tenth
  let rclk_reset_ok = 0
end
print rclk_reset_ok

* rclk rises against the strobe copy while the gate is high
* The divider leaves reset after the first copy rise, so every second copy rise from the second
* must give one rclk rise, and the first of them must come before the copy's fourth rise.
meas tran gate_rise when v(gate)=$half rise=1
let last = length(time)-1
let before_last = last-1
let later = time[1,$&last]
let open = (later gt gate_rise)*(later lt gate_fall)
let copy_high = v(sl_delayed) gt $half
let rclk_high = v(rclk) gt $half
let copy_steps = open*(copy_high[1,$&last] gt copy_high[0,$&before_last])
let rclk_steps = open*(rclk_high[1,$&last] gt rclk_high[0,$&before_last])
let copy_rises = floor(mean(copy_steps)*length(copy_steps)+0.5)
let rclk_rises = floor(mean(rclk_steps)*length(rclk_steps)+0.5)
let rclk_count_ok = 1
if abs(rclk_rises-floor((copy_rises-1)/2)) > 0.5
  let rclk_count_ok = 0
end

let copy_first = -1
let copy_second = -1
let copy_fourth = -1
let rclk_first = -1
meas tran copy_first when v(sl_delayed)=$half td=$&gate_rise rise=1
meas tran copy_second when v(sl_delayed)=$half td=$&gate_rise rise=2
meas tran copy_fourth when v(sl_delayed)=$half td=$&gate_rise rise=4
meas tran rclk_first when v(rclk)=$half td=$&gate_rise rise=1
let rclk_first_ps = (rclk_first-copy_first)*1e12
let rclk_first_ok = 1
if rclk_first < copy_second
  let rclk_first_ok = 0
end
if rclk_first > copy_fourth
  let rclk_first_ok = 0
end
print copy_rises rclk_rises rclk_count_ok rclk_first_ps rclk_first_ok

* gate edges at the far end, and no glitch while it is high or after it falls
meas tran gate_20 when v(gate_far)=$low rise=1
meas tran gate_80 when v(gate_far)=$high rise=1
meas tran gate_far_fall when v(gate_far)=$half fall=1
let gate_edge_ps = (gate_80-gate_20)*1e12
let gate_clean = 1
meas tran gate_up when v(gate_far)=$ninety rise=1
meas tran gate_down when v(gate_far)=$ninety fall=1
meas tran gate_gone when v(gate_far)=$tenth fall=1
meas tran gate_dip min v(gate_far) from=$&gate_up to=$&gate_down
if gate_dip < $dip_limit
  let gate_clean = 0
end
meas tran gate_bump max v(gate_far) from=$&gate_gone to=4.6n
if gate_bump > $bump_limit
  let gate_clean = 0
end
print gate_edge_ps gate_clean

* gate delay to the far end of its wire for codes 0 to 7
set count = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam f0=$b0
      alterparam f1=$b1
      alterparam f2=$b2
      reset
      tran 1p 1.6n 0 1p
      let t_in = -1
      let t_far = -1
      meas tran t_in when v(gate_in)=$half rise=1
      meas tran t_far when v(gate_far)=$half rise=1
      let gate_ps = (t_far-t_in)*1e12
      if $count = 0
        set first = "$&gate_ps"
        set previous = "$&gate_ps"
        set step_min = 1e6
        set step_max = -1e6
      else
        let step = gate_ps - $previous
        if step < $step_min
          set step_min = "$&step"
        end
        if step > $step_max
          set step_max = "$&step"
        end
        set previous = "$&gate_ps"
      end
      let next = $count+1
      set count = "$&next"
    end
  end
end
let gate_delay_ps_code0 = $first
let gate_step_ps = ( $previous - $first ) / 7
let gate_step_min_ps = $step_min
let gate_step_max_ps = $step_max
let gate_margin_code7_ps = (1e-9-t_far)*1e12
print gate_delay_ps_code0 gate_step_ps gate_step_min_ps gate_step_max_ps gate_margin_code7_ps
quit
.endc
.end
