Trip bias block bench: trip point of the comparator at every trip code
.include header.spice
.include cells.spice
.csparam vdd={vdd}

* The operating point of comparators and trip_bias together does not converge on this kit,
* so the supplies ramp up from zero and the run starts from uic. Every pin is held low while
* trip_bias settles for 20 ns, then ramps slowly up and down through a window centred on
* its code's expected trip point. A trip point outside its window fails the run.
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdd_bias vdd_bias 0 PWL(0 0 100p {vdd})
Vss vss 0 0
Vhigh high 0 PWL(0 0 100p {vdd})
Vstrobe strobe 0 PWL(0 0 100p 0.64)
Vramp ramp 0 PWL(0 0.6150 20.0n 0.6150 21.6667n 0.6650 23.3333n 0.6150)

* one trip_bias, 200 um of vtrip route and one comparator for each code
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
Voffset0 pin0 ramp -0.07400
Vbias0 vdd_bias vdd_bias0 0
Xbias0 vss vss vss vss vss vtrip_near0 vdd_bias0 vss trip_bias
Xroute0 vtrip_near0 vtrip0 route
X0 pin0 strobe high vtrip0 out0 vdd vss comparator
Cout0 out0 0 {1f*cap_scale}
Voffset1 pin1 ramp -0.07175
Vbias1 vdd_bias vdd_bias1 0
Xbias1 high vss vss vss vss vtrip_near1 vdd_bias1 vss trip_bias
Xroute1 vtrip_near1 vtrip1 route
X1 pin1 strobe high vtrip1 out1 vdd vss comparator
Cout1 out1 0 {1f*cap_scale}
Voffset2 pin2 ramp -0.06950
Vbias2 vdd_bias vdd_bias2 0
Xbias2 vss high vss vss vss vtrip_near2 vdd_bias2 vss trip_bias
Xroute2 vtrip_near2 vtrip2 route
X2 pin2 strobe high vtrip2 out2 vdd vss comparator
Cout2 out2 0 {1f*cap_scale}
Voffset3 pin3 ramp -0.06725
Vbias3 vdd_bias vdd_bias3 0
Xbias3 high high vss vss vss vtrip_near3 vdd_bias3 vss trip_bias
Xroute3 vtrip_near3 vtrip3 route
X3 pin3 strobe high vtrip3 out3 vdd vss comparator
Cout3 out3 0 {1f*cap_scale}
Voffset4 pin4 ramp -0.06500
Vbias4 vdd_bias vdd_bias4 0
Xbias4 vss vss high vss vss vtrip_near4 vdd_bias4 vss trip_bias
Xroute4 vtrip_near4 vtrip4 route
X4 pin4 strobe high vtrip4 out4 vdd vss comparator
Cout4 out4 0 {1f*cap_scale}
Voffset5 pin5 ramp -0.06275
Vbias5 vdd_bias vdd_bias5 0
Xbias5 high vss high vss vss vtrip_near5 vdd_bias5 vss trip_bias
Xroute5 vtrip_near5 vtrip5 route
X5 pin5 strobe high vtrip5 out5 vdd vss comparator
Cout5 out5 0 {1f*cap_scale}
Voffset6 pin6 ramp -0.06050
Vbias6 vdd_bias vdd_bias6 0
Xbias6 vss high high vss vss vtrip_near6 vdd_bias6 vss trip_bias
Xroute6 vtrip_near6 vtrip6 route
X6 pin6 strobe high vtrip6 out6 vdd vss comparator
Cout6 out6 0 {1f*cap_scale}
Voffset7 pin7 ramp -0.05825
Vbias7 vdd_bias vdd_bias7 0
Xbias7 high high high vss vss vtrip_near7 vdd_bias7 vss trip_bias
Xroute7 vtrip_near7 vtrip7 route
X7 pin7 strobe high vtrip7 out7 vdd vss comparator
Cout7 out7 0 {1f*cap_scale}
Voffset8 pin8 ramp -0.05600
Vbias8 vdd_bias vdd_bias8 0
Xbias8 vss vss vss high vss vtrip_near8 vdd_bias8 vss trip_bias
Xroute8 vtrip_near8 vtrip8 route
X8 pin8 strobe high vtrip8 out8 vdd vss comparator
Cout8 out8 0 {1f*cap_scale}
Voffset9 pin9 ramp -0.05375
Vbias9 vdd_bias vdd_bias9 0
Xbias9 high vss vss high vss vtrip_near9 vdd_bias9 vss trip_bias
Xroute9 vtrip_near9 vtrip9 route
X9 pin9 strobe high vtrip9 out9 vdd vss comparator
Cout9 out9 0 {1f*cap_scale}
Voffset10 pin10 ramp -0.05150
Vbias10 vdd_bias vdd_bias10 0
Xbias10 vss high vss high vss vtrip_near10 vdd_bias10 vss trip_bias
Xroute10 vtrip_near10 vtrip10 route
X10 pin10 strobe high vtrip10 out10 vdd vss comparator
Cout10 out10 0 {1f*cap_scale}
Voffset11 pin11 ramp -0.04925
Vbias11 vdd_bias vdd_bias11 0
Xbias11 high high vss high vss vtrip_near11 vdd_bias11 vss trip_bias
Xroute11 vtrip_near11 vtrip11 route
X11 pin11 strobe high vtrip11 out11 vdd vss comparator
Cout11 out11 0 {1f*cap_scale}
Voffset12 pin12 ramp -0.04700
Vbias12 vdd_bias vdd_bias12 0
Xbias12 vss vss high high vss vtrip_near12 vdd_bias12 vss trip_bias
Xroute12 vtrip_near12 vtrip12 route
X12 pin12 strobe high vtrip12 out12 vdd vss comparator
Cout12 out12 0 {1f*cap_scale}
Voffset13 pin13 ramp -0.04475
Vbias13 vdd_bias vdd_bias13 0
Xbias13 high vss high high vss vtrip_near13 vdd_bias13 vss trip_bias
Xroute13 vtrip_near13 vtrip13 route
X13 pin13 strobe high vtrip13 out13 vdd vss comparator
Cout13 out13 0 {1f*cap_scale}
Voffset14 pin14 ramp -0.04250
Vbias14 vdd_bias vdd_bias14 0
Xbias14 vss high high high vss vtrip_near14 vdd_bias14 vss trip_bias
Xroute14 vtrip_near14 vtrip14 route
X14 pin14 strobe high vtrip14 out14 vdd vss comparator
Cout14 out14 0 {1f*cap_scale}
Voffset15 pin15 ramp -0.04025
Vbias15 vdd_bias vdd_bias15 0
Xbias15 high high high high vss vtrip_near15 vdd_bias15 vss trip_bias
Xroute15 vtrip_near15 vtrip15 route
X15 pin15 strobe high vtrip15 out15 vdd vss comparator
Cout15 out15 0 {1f*cap_scale}
Voffset16 pin16 ramp -0.03800
Vbias16 vdd_bias vdd_bias16 0
Xbias16 vss vss vss vss high vtrip_near16 vdd_bias16 vss trip_bias
Xroute16 vtrip_near16 vtrip16 route
X16 pin16 strobe high vtrip16 out16 vdd vss comparator
Cout16 out16 0 {1f*cap_scale}
Voffset17 pin17 ramp -0.03575
Vbias17 vdd_bias vdd_bias17 0
Xbias17 high vss vss vss high vtrip_near17 vdd_bias17 vss trip_bias
Xroute17 vtrip_near17 vtrip17 route
X17 pin17 strobe high vtrip17 out17 vdd vss comparator
Cout17 out17 0 {1f*cap_scale}
Voffset18 pin18 ramp -0.03350
Vbias18 vdd_bias vdd_bias18 0
Xbias18 vss high vss vss high vtrip_near18 vdd_bias18 vss trip_bias
Xroute18 vtrip_near18 vtrip18 route
X18 pin18 strobe high vtrip18 out18 vdd vss comparator
Cout18 out18 0 {1f*cap_scale}
Voffset19 pin19 ramp -0.03125
Vbias19 vdd_bias vdd_bias19 0
Xbias19 high high vss vss high vtrip_near19 vdd_bias19 vss trip_bias
Xroute19 vtrip_near19 vtrip19 route
X19 pin19 strobe high vtrip19 out19 vdd vss comparator
Cout19 out19 0 {1f*cap_scale}
Voffset20 pin20 ramp -0.02900
Vbias20 vdd_bias vdd_bias20 0
Xbias20 vss vss high vss high vtrip_near20 vdd_bias20 vss trip_bias
Xroute20 vtrip_near20 vtrip20 route
X20 pin20 strobe high vtrip20 out20 vdd vss comparator
Cout20 out20 0 {1f*cap_scale}
Voffset21 pin21 ramp -0.02675
Vbias21 vdd_bias vdd_bias21 0
Xbias21 high vss high vss high vtrip_near21 vdd_bias21 vss trip_bias
Xroute21 vtrip_near21 vtrip21 route
X21 pin21 strobe high vtrip21 out21 vdd vss comparator
Cout21 out21 0 {1f*cap_scale}
Voffset22 pin22 ramp -0.02450
Vbias22 vdd_bias vdd_bias22 0
Xbias22 vss high high vss high vtrip_near22 vdd_bias22 vss trip_bias
Xroute22 vtrip_near22 vtrip22 route
X22 pin22 strobe high vtrip22 out22 vdd vss comparator
Cout22 out22 0 {1f*cap_scale}
Voffset23 pin23 ramp -0.02225
Vbias23 vdd_bias vdd_bias23 0
Xbias23 high high high vss high vtrip_near23 vdd_bias23 vss trip_bias
Xroute23 vtrip_near23 vtrip23 route
X23 pin23 strobe high vtrip23 out23 vdd vss comparator
Cout23 out23 0 {1f*cap_scale}
Voffset24 pin24 ramp -0.02000
Vbias24 vdd_bias vdd_bias24 0
Xbias24 vss vss vss high high vtrip_near24 vdd_bias24 vss trip_bias
Xroute24 vtrip_near24 vtrip24 route
X24 pin24 strobe high vtrip24 out24 vdd vss comparator
Cout24 out24 0 {1f*cap_scale}
Voffset25 pin25 ramp -0.01775
Vbias25 vdd_bias vdd_bias25 0
Xbias25 high vss vss high high vtrip_near25 vdd_bias25 vss trip_bias
Xroute25 vtrip_near25 vtrip25 route
X25 pin25 strobe high vtrip25 out25 vdd vss comparator
Cout25 out25 0 {1f*cap_scale}
Voffset26 pin26 ramp -0.01550
Vbias26 vdd_bias vdd_bias26 0
Xbias26 vss high vss high high vtrip_near26 vdd_bias26 vss trip_bias
Xroute26 vtrip_near26 vtrip26 route
X26 pin26 strobe high vtrip26 out26 vdd vss comparator
Cout26 out26 0 {1f*cap_scale}
Voffset27 pin27 ramp -0.01325
Vbias27 vdd_bias vdd_bias27 0
Xbias27 high high vss high high vtrip_near27 vdd_bias27 vss trip_bias
Xroute27 vtrip_near27 vtrip27 route
X27 pin27 strobe high vtrip27 out27 vdd vss comparator
Cout27 out27 0 {1f*cap_scale}
Voffset28 pin28 ramp -0.01100
Vbias28 vdd_bias vdd_bias28 0
Xbias28 vss vss high high high vtrip_near28 vdd_bias28 vss trip_bias
Xroute28 vtrip_near28 vtrip28 route
X28 pin28 strobe high vtrip28 out28 vdd vss comparator
Cout28 out28 0 {1f*cap_scale}
Voffset29 pin29 ramp -0.00875
Vbias29 vdd_bias vdd_bias29 0
Xbias29 high vss high high high vtrip_near29 vdd_bias29 vss trip_bias
Xroute29 vtrip_near29 vtrip29 route
X29 pin29 strobe high vtrip29 out29 vdd vss comparator
Cout29 out29 0 {1f*cap_scale}
Voffset30 pin30 ramp -0.00650
Vbias30 vdd_bias vdd_bias30 0
Xbias30 vss high high high high vtrip_near30 vdd_bias30 vss trip_bias
Xroute30 vtrip_near30 vtrip30 route
X30 pin30 strobe high vtrip30 out30 vdd vss comparator
Cout30 out30 0 {1f*cap_scale}
Voffset31 pin31 ramp -0.00425
Vbias31 vdd_bias vdd_bias31 0
Xbias31 high high high high high vtrip_near31 vdd_bias31 vss trip_bias
Xroute31 vtrip_near31 vtrip31 route
X31 pin31 strobe high vtrip31 out31 vdd vss comparator
Cout31 out31 0 {1f*cap_scale}

.control
set num_threads=1
let vhalf = vdd/2
tran 20p 23.3833n uic

* trip point, vtrip and trip_bias current of every code
let trip = vector(32)
let vtrip = vector(32)
let bias = vector(32)
let drift = vector(32)
let k = 0
let measured = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran t_up$code when v(out$code)=$&vhalf rise=1 td=20.0n
  meas tran t_down$code when v(out$code)=$&vhalf fall=1 td=20.0n
  let up = t_up$code
  let down = t_down$code
  meas tran pin_up$code find v(pin$code) at=$&up
  meas tran pin_down$code find v(pin$code) at=$&down
  meas tran vtrip_start$code find v(vtrip$code) at=20.0n
  meas tran vtrip_end$code find v(vtrip$code) at=$&down
  meas tran bias$code avg i(Vbias$code) from=20.0n to=$&down
  let trip[k] = ((pin_up$code + pin_down$code)/2 - 0.64)*1000
  let vtrip[k] = vtrip_start$code*1000
  let drift[k] = abs(vtrip_end$code - vtrip_start$code)*1000
  let bias[k] = bias$code*1e6
  if up > 20.0n and down > up
    let measured = measured + 1
  end
  let k = k + 1
end

* results, printed only when every code was measured
if measured = 32
  let k = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let trip_code{$code}_mv = trip[k]
    let vtrip_code{$code}_mv = vtrip[k]
    print trip_code{$code}_mv vtrip_code{$code}_mv
    let k = k + 1
  end
  let steps = trip[1,31] - trip[0,30]
  let step_min_mv = vecmin(steps)
  let step_max_mv = vecmax(steps)
  let monotonic = step_min_mv gt 0
  let vtrip_drift_mv = vecmax(drift)
  let bias_min_ua = vecmin(bias)
  let bias_max_ua = vecmax(bias)
  print step_min_mv step_max_mv monotonic vtrip_drift_mv bias_min_ua bias_max_ua
else
  echo error: only $&measured codes measured
end
.endc
.end
