Equaliser block bench
.include header.spice
.include cells.spice
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}
Vdd_eq vdd_eq 0 {vdd}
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

* The pad is pulled from vddq through the termination by a 90 ohm driver, whose conductance
* gdrive sets the pin level: 0 leaves the pin at vddq, 1/90 gives the lowest data level.
.param gdrive=0
Bdrive pad 0 i=gdrive*v(pad)
Vac pad_ac 0 dc 0 ac 1
Rac pad_ac pad 1meg
Cpad pad 0 {200f*cap_scale}
Xterm pad rx vss vddq vss termination

* strobes held at their toggling mean through the byte route
Vst st_src 0 DC 0.635
Rst st_src st_far 40
Xroute_st st_far st route
Vsc sc_src 0 DC 0.635
Rsc sc_src sc_far 40
Xroute_sc sc_far sc route

Vb0 boost0 0 0
Vb1 boost1 0 0
Xeq rx boost0 boost1 drive_a drive_b vdd_eq vss equaliser
Xa rx st vdd vss out_a drive_a vdd vss comparator
Xb rx sc vdd vss out_b drive_b vdd vss comparator
Cout_a out_a 0 {1f*cap_scale}
Cout_b out_b 0 {1f*cap_scale}

.control
set wr_singlescale
* pin less the filtered strobe, over the pin: the transfer the comparator sees
foreach code 0 1 2 3
  alter vb0 dc = 0
  alter vb1 dc = 0
  if $code = 1 or $code = 3
    alter vb0 dc = $&supply
  end
  if $code > 1
    alter vb1 dc = $&supply
  end
  ac dec 20 1e7 4e10
  let h = (v(rx) - v(xa.strobe_filtered)) / v(rx)
  let hb = (v(rx) - v(xb.strobe_filtered)) / v(rx)
  let hmag = mag(h)
  meas ac dc_gain_code$code find hmag at=1e7
  meas ac gain_1ghz_db_code$code find vdb(h) at=1e9
  meas ac gain_2ghz_db_code$code find vdb(h) at=2e9
  meas ac gain_4ghz_db_code$code find vdb(h) at=4e9
  meas ac gain_8ghz_db_code$code find vdb(h) at=8e9
  meas ac gain_16ghz_db_code$code find vdb(h) at=1.6e10
  meas ac gain_4ghz_db_b_code$code find vdb(hb) at=4e9
  let peak_db_code$code = maximum(vdb(h))
  meas ac half_boost_hz_code$code when vdb(h)=peak_db_code$code/2 rise=1
  let half_boost_ghz_code$code = half_boost_hz_code$code / 1e9
  print peak_db_code$code half_boost_ghz_code$code
end

* Operating point with the pin at vddq and at its lowest level, at the highest code. The
* drivers are coupled through capacitors, so their levels must not move with the pin.
alter vb0 dc = $&supply
alter vb1 dc = $&supply
foreach level 0 1
  alterparam gdrive = {$level / 90}
  reset
  op
  let pin_level$level = v(rx)
  let drive_level$level = v(drive_a)
  let supply_ua$level = -i(vdd_eq) * 1e6
  let headroom_n$level = v(drive_a) - @n.xeq.ndrive_n_a[vdssat]
  let headroom_p$level = supply - v(drive_a) - @n.xeq.ndrive_p_a[vdssat]
  print pin_level$level drive_level$level supply_ua$level headroom_n$level headroom_p$level
end
.endc
.end
