* deskew block bench: delay of every code with the steady 4 GHz strobe after 8 UI
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vstrobe src 0 pulse(0 {vdd} 1.0n 15p 15p 110p 250p)

* driver and byte wire as in the lane
xdrv src mid vdd 0 drv_inverter
xdrv2 mid sl_delayed vdd 0 drv_inverter
rwire sl_delayed sl_far {600*res_scale}
cwire sl_far 0 {40f*cap_scale}

vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
xdut sl_far code0 code1 code2 code3 code4 sl_copy slb_copy vdd 0 deskew
* steering XNOR and demux clock inputs
cl1 sl_copy 0 {3f*cap_scale}
cl2 slb_copy 0 {3f*cap_scale}

.subckt drv_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=8 asej=7128e-18 adej=7128e-18 psej=282n pdej=282n
Nn y a vss vss nmos_lvt l=21n nfin=6 asej=5346e-18 adej=5346e-18 psej=228n pdej=228n
.ends

.control
set noaskquit
let delays_rise = vector(32)
let delays_fall = vector(32)
let supply = vector(32)
let code = 0
while code < 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alter vc0 dc = bit0 * 0.7
  alter vc1 dc = bit1 * 0.7
  alter vc2 dc = bit2 * 0.7
  alter vc3 dc = bit3 * 0.7
  alter vc4 dc = bit4 * 0.7
  tran 2p 4.4n
  meas tran in_rise when v(sl_far)=0.35 rise=1 td=3.0n
  meas tran in_fall when v(sl_far)=0.35 fall=1 td=3.0n
  meas tran out_rise when v(sl_copy)=0.35 rise=1 td=$&in_rise
  meas tran out_fall when v(sl_copy)=0.35 fall=1 td=$&in_fall
  let rise = out_rise - in_rise
  let fall = out_fall - in_fall
  meas tran idd avg i(vsup) from=3.0n to=4.0n
  let delays_rise[code] = rise
  let delays_fall[code] = fall
  let supply[code] = -idd
  destroy all
  let code = code + 1
end
* past one strobe period the next output edge is the previous input's; unwrap it
let code = 1
while code < 32
  if delays_rise[code] < delays_rise[code - 1] - 125e-12
    let delays_rise[code] = delays_rise[code] + 250e-12
  end
  if delays_fall[code] < delays_fall[code - 1] - 125e-12
    let delays_fall[code] = delays_fall[code] + 250e-12
  end
  let code = code + 1
end
let steps_rise = delays_rise[1,31] - delays_rise[0,30]
let steps_fall = delays_fall[1,31] - delays_fall[0,30]
let step_min_ps = 1e12 * min(vecmin(steps_rise), vecmin(steps_fall))
let step_max_ps = 1e12 * max(vecmax(steps_rise), vecmax(steps_fall))
let range_ps = 1e12 * min(delays_rise[31] - delays_rise[0], delays_fall[31] - delays_fall[0])
let delay_code0_ps = 1e12 * delays_rise[0]
let delay_code16_ps = 1e12 * delays_rise[16]
let delay_code16_fall_ps = 1e12 * delays_fall[16]
let idd_ua = 1e6 * supply[16]
print step_min_ps step_max_ps range_ps delay_code0_ps delay_code16_ps delay_code16_fall_ps idd_ua
print delays_rise delays_fall
quit
.endc
.end
