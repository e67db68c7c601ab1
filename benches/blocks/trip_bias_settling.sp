Trip bias settling and loop stability into the vtrip route of the lane
.include header.spice
.include cells.spice

* trip_bias on a supply of its own, sixteen comparators held static
Vdd vdd 0 {vdd}
Vdd_trip vdd_trip 0 {vdd}
Vss vss 0 0
Vpin pin 0 0.60
Vstrobe strobe 0 0.64

* tcode steps of 1, 4 and 28 codes, up and down, 6 ns apart
Vcode0 tcode0 0 PWL(0 {0*vdd} 6n {0*vdd} 6.02n {1*vdd} 12n {1*vdd} 12.02n {0*vdd} 18n {0*vdd} 18.02n {0*vdd} 24n {0*vdd} 24.02n {0*vdd} 30n {0*vdd} 30.02n {0*vdd} 36n {0*vdd} 36.02n {0*vdd} 42n {0*vdd} 42.02n {0*vdd})
Vcode1 tcode1 0 PWL(0 {0*vdd} 6n {0*vdd} 6.02n {0*vdd} 12n {0*vdd} 12.02n {0*vdd} 18n {0*vdd} 18.02n {0*vdd} 24n {0*vdd} 24.02n {0*vdd} 30n {0*vdd} 30.02n {1*vdd} 36n {1*vdd} 36.02n {1*vdd} 42n {1*vdd} 42.02n {1*vdd})
Vcode2 tcode2 0 PWL(0 {0*vdd} 6n {0*vdd} 6.02n {0*vdd} 12n {0*vdd} 12.02n {0*vdd} 18n {0*vdd} 18.02n {1*vdd} 24n {1*vdd} 24.02n {0*vdd} 30n {0*vdd} 30.02n {0*vdd} 36n {0*vdd} 36.02n {1*vdd} 42n {1*vdd} 42.02n {0*vdd})
Vcode3 tcode3 0 PWL(0 {0*vdd} 6n {0*vdd} 6.02n {0*vdd} 12n {0*vdd} 12.02n {0*vdd} 18n {0*vdd} 18.02n {0*vdd} 24n {0*vdd} 24.02n {0*vdd} 30n {0*vdd} 30.02n {0*vdd} 36n {0*vdd} 36.02n {1*vdd} 42n {1*vdd} 42.02n {0*vdd})
Vcode4 tcode4 0 PWL(0 {1*vdd} 6n {1*vdd} 6.02n {1*vdd} 12n {1*vdd} 12.02n {1*vdd} 18n {1*vdd} 18.02n {1*vdd} 24n {1*vdd} 24.02n {1*vdd} 30n {1*vdd} 30.02n {0*vdd} 36n {0*vdd} 36.02n {1*vdd} 42n {1*vdd} 42.02n {0*vdd})

Xtrip tcode0 tcode1 tcode2 tcode3 tcode4 wv_mid vdd_trip vss trip_bias

* vtrip route of the lane: taps 4 and 5 beside the strobe path, 0 to 3 and 6 to 9 at the bits
.subckt route a b len=40
R1 a b {3*len*res_scale*wire_scale}
Ca a 0 {0.1f*len*cap_scale*wire_scale}
Cb b 0 {0.1f*len*cap_scale*wire_scale}
.ends route
Xwv_left wv_mid wv4 route len=20
Xwv_right wv_mid wv5 route len=20
Xwv0 wv0 wv1 route len=40
Xwv1 wv1 wv2 route len=40
Xwv2 wv2 wv3 route len=40
Xwv3 wv3 wv4 route len=40
Xwv5 wv5 wv6 route len=40
Xwv6 wv6 wv7 route len=40
Xwv7 wv7 wv8 route len=40
Xwv8 wv8 wv9 route len=40

* two comparators and a 10 fF decoupling capacitor at every bit
Cdecap0 wv0 0 {10f*cap_scale}
Xa0 pin strobe vss wv0 outa0 vss vdd vss comparator
Xb0 pin strobe vss wv0 outb0 vss vdd vss comparator
Cdecap1 wv1 0 {10f*cap_scale}
Xa1 pin strobe vss wv1 outa1 vss vdd vss comparator
Xb1 pin strobe vss wv1 outb1 vss vdd vss comparator
Cdecap2 wv2 0 {10f*cap_scale}
Xa2 pin strobe vss wv2 outa2 vss vdd vss comparator
Xb2 pin strobe vss wv2 outb2 vss vdd vss comparator
Cdecap3 wv3 0 {10f*cap_scale}
Xa3 pin strobe vss wv3 outa3 vss vdd vss comparator
Xb3 pin strobe vss wv3 outb3 vss vdd vss comparator
Cdecap6 wv6 0 {10f*cap_scale}
Xa6 pin strobe vss wv6 outa6 vss vdd vss comparator
Xb6 pin strobe vss wv6 outb6 vss vdd vss comparator
Cdecap7 wv7 0 {10f*cap_scale}
Xa7 pin strobe vss wv7 outa7 vss vdd vss comparator
Xb7 pin strobe vss wv7 outb7 vss vdd vss comparator
Cdecap8 wv8 0 {10f*cap_scale}
Xa8 pin strobe vss wv8 outa8 vss vdd vss comparator
Xb8 pin strobe vss wv8 outb8 vss vdd vss comparator
Cdecap9 wv9 0 {10f*cap_scale}
Xa9 pin strobe vss wv9 outa9 vss vdd vss comparator
Xb9 pin strobe vss wv9 outb9 vss vdd vss comparator

.options method=gear
.control
set num_threads=1

* loop gain at code 16, broken at the sense replica's source
op
alter @v.xtrip.vloop[acmag] = 1
ac dec 40 1e5 1e11
let loop = -v(xtrip.sense_source)/v(xtrip.sense_input)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
let loop_gain_db = loop_db[0]
let phase_margin_deg = 180 + crossover_deg
let crossover_mhz = crossover/1e6
print loop_gain_db crossover_mhz phase_margin_deg
alter @v.xtrip.vloop[acmag] = 0

tran 20p 48n

* time from each step until vtrip stays within 0.5 mV, at the far and the near tap
let worst_settle_ns = 0
meas tran final_up1_wv0 find v(wv0) at=11.99n
let error_up1_wv0 = abs(v(wv0) - final_up1_wv0) * (time gt 6n) * (time lt 11.99n)
meas tran last_up1_wv0 when error_up1_wv0=0.5m cross=last
let settle_up1_wv0 = (last_up1_wv0 - 6n)*1e9
meas tran final_up1_wv4 find v(wv4) at=11.99n
let error_up1_wv4 = abs(v(wv4) - final_up1_wv4) * (time gt 6n) * (time lt 11.99n)
meas tran last_up1_wv4 when error_up1_wv4=0.5m cross=last
let settle_up1_wv4 = (last_up1_wv4 - 6n)*1e9
let settle_up1_ns = max(settle_up1_wv0, settle_up1_wv4)
print settle_up1_ns
let worst_settle_ns = max(worst_settle_ns, settle_up1_ns)
meas tran final_down1_wv0 find v(wv0) at=17.99n
let error_down1_wv0 = abs(v(wv0) - final_down1_wv0) * (time gt 12n) * (time lt 17.99n)
meas tran last_down1_wv0 when error_down1_wv0=0.5m cross=last
let settle_down1_wv0 = (last_down1_wv0 - 12n)*1e9
meas tran final_down1_wv4 find v(wv4) at=17.99n
let error_down1_wv4 = abs(v(wv4) - final_down1_wv4) * (time gt 12n) * (time lt 17.99n)
meas tran last_down1_wv4 when error_down1_wv4=0.5m cross=last
let settle_down1_wv4 = (last_down1_wv4 - 12n)*1e9
let settle_down1_ns = max(settle_down1_wv0, settle_down1_wv4)
print settle_down1_ns
let worst_settle_ns = max(worst_settle_ns, settle_down1_ns)
meas tran final_up4_wv0 find v(wv0) at=23.99n
let error_up4_wv0 = abs(v(wv0) - final_up4_wv0) * (time gt 18n) * (time lt 23.99n)
meas tran last_up4_wv0 when error_up4_wv0=0.5m cross=last
let settle_up4_wv0 = (last_up4_wv0 - 18n)*1e9
meas tran final_up4_wv4 find v(wv4) at=23.99n
let error_up4_wv4 = abs(v(wv4) - final_up4_wv4) * (time gt 18n) * (time lt 23.99n)
meas tran last_up4_wv4 when error_up4_wv4=0.5m cross=last
let settle_up4_wv4 = (last_up4_wv4 - 18n)*1e9
let settle_up4_ns = max(settle_up4_wv0, settle_up4_wv4)
print settle_up4_ns
let worst_settle_ns = max(worst_settle_ns, settle_up4_ns)
meas tran final_down4_wv0 find v(wv0) at=29.99n
let error_down4_wv0 = abs(v(wv0) - final_down4_wv0) * (time gt 24n) * (time lt 29.99n)
meas tran last_down4_wv0 when error_down4_wv0=0.5m cross=last
let settle_down4_wv0 = (last_down4_wv0 - 24n)*1e9
meas tran final_down4_wv4 find v(wv4) at=29.99n
let error_down4_wv4 = abs(v(wv4) - final_down4_wv4) * (time gt 24n) * (time lt 29.99n)
meas tran last_down4_wv4 when error_down4_wv4=0.5m cross=last
let settle_down4_wv4 = (last_down4_wv4 - 24n)*1e9
let settle_down4_ns = max(settle_down4_wv0, settle_down4_wv4)
print settle_down4_ns
let worst_settle_ns = max(worst_settle_ns, settle_down4_ns)
meas tran final_up28_wv0 find v(wv0) at=41.99n
let error_up28_wv0 = abs(v(wv0) - final_up28_wv0) * (time gt 36n) * (time lt 41.99n)
meas tran last_up28_wv0 when error_up28_wv0=0.5m cross=last
let settle_up28_wv0 = (last_up28_wv0 - 36n)*1e9
meas tran final_up28_wv4 find v(wv4) at=41.99n
let error_up28_wv4 = abs(v(wv4) - final_up28_wv4) * (time gt 36n) * (time lt 41.99n)
meas tran last_up28_wv4 when error_up28_wv4=0.5m cross=last
let settle_up28_wv4 = (last_up28_wv4 - 36n)*1e9
let settle_up28_ns = max(settle_up28_wv0, settle_up28_wv4)
print settle_up28_ns
let worst_settle_ns = max(worst_settle_ns, settle_up28_ns)
meas tran final_down28_wv0 find v(wv0) at=47.99n
let error_down28_wv0 = abs(v(wv0) - final_down28_wv0) * (time gt 42n) * (time lt 47.99n)
meas tran last_down28_wv0 when error_down28_wv0=0.5m cross=last
let settle_down28_wv0 = (last_down28_wv0 - 42n)*1e9
meas tran final_down28_wv4 find v(wv4) at=47.99n
let error_down28_wv4 = abs(v(wv4) - final_down28_wv4) * (time gt 42n) * (time lt 47.99n)
meas tran last_down28_wv4 when error_down28_wv4=0.5m cross=last
let settle_down28_wv4 = (last_down28_wv4 - 42n)*1e9
let settle_down28_ns = max(settle_down28_wv0, settle_down28_wv4)
print settle_down28_ns
let worst_settle_ns = max(worst_settle_ns, settle_down28_ns)
print worst_settle_ns
meas tran trip_bias_current find i(Vdd_trip) at=5.9n
let trip_bias_ua = -trip_bias_current*1e6
meas tran vtrip_code16 find v(wv0) at=5.9n
let vtrip_code16_mv = vtrip_code16*1000
print trip_bias_ua vtrip_code16_mv
.endc
.end
