Comparator block bench: trip point and its slope against the strobe level, gain, delay, supply current,
* low-pass and input capacitance
.include header.spice
.include cells.spice
.csparam vdd={vdd}

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vss vss 0 0

* byte wire, 200 um of the strobe route in four sections (600 ohm, 40 fF)
.subckt route a b
R1 a n1 {150*res_scale*wire_scale}
R2 n1 n2 {150*res_scale*wire_scale}
R3 n2 n3 {150*res_scale*wire_scale}
R4 n3 b {150*res_scale*wire_scale}
C0 a 0 {5f*cap_scale*wire_scale}
C1 n1 0 {10f*cap_scale*wire_scale}
C2 n2 0 {10f*cap_scale*wire_scale}
C3 n3 0 {10f*cap_scale*wire_scale}
C4 b 0 {5f*cap_scale*wire_scale}
.ends route

.subckt gate_driver in out vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=2 asej=1782e-18 adej=1782e-18 psej=120n pdej=120n
Nn out in vss vss nmos_lvt l=21n nfin=2 asej=1782e-18 adej=1782e-18 psej=120n pdej=120n
.ends gate_driver

* trip bias at code 16, 200 um of vtrip route to the comparators
Xbias vss vss vss vss vdd_bias vtrip_near vdd_bias vss trip_bias
Xroute_vtrip vtrip_near vtrip route

* Stimulus of the comparator under test, in time order:
*   0.3 ns and 0.8 ns   pin steps 0.5 -> 0.7 -> 0.5 V in 70 ps, strobe held at 0.64 V
*   1.0 to 9.0 ns       slow ramps of pin up and down through the trip point (30 mV/ns)
*   9.0 to 11.5 ns      pin alternating at 8 Gb/s, strobe at 4 GHz against it
*   11.5 ns             read gate falls, pin still toggling
* The DC sweep is avoided because the operating point through the trip point
* fails to converge on this kit; averaging the up and down ramps removes the
* delay of the ramp measurement.
Vpin1 pin1_src 0 PWL(0 0.5 300p 0.5 370p 0.7 800p 0.7 870p 0.5 1n 0.54 5n 0.66 9n 0.54
+ 9.2n 0.5 9.25n 0.5 9.32n 0.7 9.375n 0.7 9.445n 0.5 9.5n 0.5) r=9.25n
Rpin1 pin1_src pin1 25
Vstb1 stb1_src 0 PWL(0 0.64 9n 0.64 9.03n 0.61 9.095n 0.61 9.155n 0.67 9.22n 0.67 9.25n 0.64) r=9n
Rstb1 stb1_src stb1_far 40
Xroute1 stb1_far stb1 route
Vgate1 gate1_in 0 PWL(0 0 11.5n 0 11.52n {vdd})
Xgate1 gate1_in gate1 vdd1 vss gate_driver
X1 pin1 stb1 gate1 vtrip out1 vss vdd1 vss comparator
Cout1 out1 0 {1f*cap_scale}

* the same slow ramps 20 mV higher against a strobe level 20 mV higher: the trip point's
* slope against the strobe level
Vpin4 pin4 0 PWL(0 0.52 1n 0.56 5n 0.68 9n 0.56 9.2n 0.52)
Vstb4 stb4_src 0 DC 0.66
Rstb4 stb4_src stb4_far 40
Xroute4 stb4_far stb4 route
X4 pin4 stb4 gate1 vtrip out4 vss vdd2 vss comparator
Cout4 out4 0 {1f*cap_scale}

* gain and input admittance at the trip bias; the read gate is held low so the NAND and
* the delay chain are not parked at their switching point, and the pins start 90 mV below the
* strobe, where the transient's operating point converges
Vpin2 pin2 0 DC 0.55 AC 1
Vstb2 stb2 0 DC 0.64
X2 pin2 stb2 vss vtrip out2 vss vdd2 vss comparator
Cout2 out2 0 {1f*cap_scale}
Vpin3 pin3 0 DC 0.55
Vstb3 stb3 0 DC 0.64 AC 1
X3 pin3 stb3 vss vtrip out3 vss vdd2 vss comparator
Cout3 out3 0 {1f*cap_scale}

.control
set num_threads=1
let vhalf = vdd/2

tran 1p 12.5n

* trip point from the slow ramps
meas tran t_trip_up when v(out1)=$&vhalf rise=2
meas tran t_trip_down when v(out1)=$&vhalf fall=2
meas tran pin_up find v(pin1) at=$&t_trip_up
meas tran pin_down find v(pin1) at=$&t_trip_down
let trip_mv = ((pin_up + pin_down)/2 - 0.64)*1000
let ramp_lag_mv = (pin_up - pin_down)/2*1000
meas tran t_trip4_up when v(out4)=$&vhalf rise=1
meas tran t_trip4_down when v(out4)=$&vhalf fall=1
meas tran pin4_up find v(pin4) at=$&t_trip4_up
meas tran pin4_down find v(pin4) at=$&t_trip4_down
let trip_high_strobe_mv = ((pin4_up + pin4_down)/2 - 0.66)*1000
let trip_slope_mv_per_mv = (trip_high_strobe_mv - trip_mv)/20
print trip_high_strobe_mv trip_slope_mv_per_mv
meas tran amp_high find v(x1.amp) at=0.25n
meas tran amp_low find v(x1.amp) at=0.75n
print trip_mv ramp_lag_mv amp_high amp_low

* delay on both edges, from pin crossing strobe plus the trip point
let pin_threshold = 0.64 + trip_mv/1000
meas tran t_pin_rise when v(pin1)=$&pin_threshold rise=1
meas tran t_out_rise when v(out1)=$&vhalf rise=1
meas tran t_pin_fall when v(pin1)=$&pin_threshold fall=1
meas tran t_out_fall when v(out1)=$&vhalf fall=1
let delay_rise_ps = (t_out_rise - t_pin_rise)*1e12
let delay_fall_ps = (t_out_fall - t_pin_fall)*1e12
let delay_ps = (delay_rise_ps + delay_fall_ps)/2
meas tran t_nand_rise when v(x1.nand)=$&vhalf rise=1
meas tran t_nand_fall when v(x1.nand)=$&vhalf fall=1
let chain_rise_ps = (t_out_rise - t_nand_rise)*1e12
let chain_fall_ps = (t_out_fall - t_nand_fall)*1e12
print delay_rise_ps delay_fall_ps delay_ps chain_rise_ps chain_fall_ps

* supply current at 8 Gb/s with out toggling every bit, static current, idle code
meas tran t_toggle_first when v(out1)=$&vhalf rise=4
meas tran t_toggle_last when v(out1)=$&vhalf rise=11
let toggle_period_ps = (t_toggle_last - t_toggle_first)/7*1e12
meas tran idd_avg avg i(Vdd1) from=9.5n to=11.5n
meas tran idd_pin_high avg i(Vdd1) from=0.6n to=0.75n
meas tran idd_pin_low avg i(Vdd1) from=0.15n to=0.3n
let idd_ua = -idd_avg*1e6
let idd_static_high_ua = -idd_pin_high*1e6
let idd_static_low_ua = -idd_pin_low*1e6
* 10 mV above the trip point the stages after the first pair rest at a rail, where the AC
* operating point converges; at the trip point itself it fails at ss
let ac_bias = pin_threshold + 0.01
set trip_bias = $&ac_bias
let pair_fj_per_bit = 2*idd_ua*1e-6*vdd/8e9*1e15
meas tran gated_out_v min v(out1) from=12.2n to=12.5n
print toggle_period_ps idd_ua idd_static_high_ua idd_static_low_ua pair_fj_per_bit gated_out_v

* trip bias and its current; vtrip ripple at the comparator while it toggles
meas tran vtrip_avg avg v(vtrip) from=9.5n to=11.5n
meas tran vtrip_max max v(vtrip) from=9.5n to=11.5n
meas tran vtrip_min min v(vtrip) from=9.5n to=11.5n
meas tran ibias_avg avg i(Vdd_bias) from=1n to=9n
meas tran istb_avg avg i(Vstb1) from=1n to=9n
let vtrip_mv = vtrip_avg*1000
let vtrip_ripple_mv = (vtrip_max - vtrip_min)*1000
let trip_bias_ua = -ibias_avg*1e6
let trip_current_ua = -istb_avg*1e6
print vtrip_mv vtrip_ripple_mv trip_bias_ua trip_current_ua

* first-stage gain, low-pass corner and input capacitance 10 mV above the trip point
alter @Vpin2[dc] = $trip_bias
alter @Vpin3[dc] = $trip_bias
ac dec 40 10meg 100g
meas ac f_corner when vdb(x3.strobe_filtered)=-3.0103
let gain = abs(v(x2.amp)[0])
let lowpass_ps = 1e12/(2*pi*f_corner)
let bpin = imag(-i(Vpin2))
let bstb = imag(-i(Vstb3))
meas ac b_pin_4g find bpin at=4g
meas ac b_stb_4g find bstb at=4g
meas ac b_stb_100m find bstb at=100meg
let cin_pin_ff = b_pin_4g/(2*pi*4e9)*1e15
let cin_strobe_ff = b_stb_4g/(2*pi*4e9)*1e15
let cin_strobe_lf_ff = b_stb_100m/(2*pi*1e8)*1e15
print gain lowpass_ps cin_pin_ff cin_strobe_ff cin_strobe_lf_ff
.endc
.end
