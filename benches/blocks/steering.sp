* steering block bench: break, make, float and delays on change, no change and early data
.include header.spice
.include cells.spice

* output stages of the comparators and the deskew cell
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=5 asej=4455e-18 adej=4455e-18 psej=201n pdej=201n
Nn out in vss vss nmos_lvt l=21n nfin=4 asej=3564e-18 adej=3564e-18 psej=174n pdej=174n
.ends

vcell vdd_cell 0 {vdd}
vdrive vdrive 0 {vdd}

* sl_copy rises at 400p and toggles every UI
vsl sl_in 0 pulse({vdd} 0 395p 10p 10p 115p 250p)

* Comparator outputs, complemented by the drivers. On a change the connected comparator flips
* 35p before the strobe edge (70p for early data) and the other one follows 20p later. On no
* change the comparator just taken off swings fully 40p after the edge, a worst-case departure.
va a_in 0 pwl(0p 0 435p 0 445p {vdd} 485p {vdd} 495p 0 685p 0 695p {vdd} 1060p {vdd} 1070p 0 1255p 0
+ 1265p {vdd} 1380p {vdd} 1390p 0 1575p 0 1585p {vdd} 1700p {vdd} 1710p 0 1935p 0 1945p {vdd}
+ 2200p {vdd} 2210p 0 2325p 0 2335p {vdd} 2560p {vdd} 2570p 0)
vb b_in 0 pwl(0p 0 560p 0 570p {vdd} 610p {vdd} 620p 0 735p 0 745p {vdd} 935p {vdd} 945p 0 985p 0
+ 995p {vdd} 1110p {vdd} 1120p 0 1235p 0 1245p {vdd} 1360p {vdd} 1370p 0 1560p 0 1570p {vdd}
+ 1720p {vdd} 1730p 0 1985p 0 1995p {vdd} 2185p {vdd} 2195p 0 2345p 0 2355p {vdd})

xsl sl_in sl_copy vdrive 0 driver
xa a_in out_a vdrive 0 driver
xb b_in out_b vdrive 0 driver

xsteer out_a out_b sl_copy sn vdd_cell 0 steering

* demux input and wire
csn sn 0 {3f*cap_scale}

.control
tran 0.5p 2700p
meas tran idd avg i(vcell) from=400p to=2650p

* kind of each edge (0 no change, 1 change, 2 change with early data) and gate on before it (0 for A)
compose kind values 0 0 0 1 0 0 1 1 1 0 2 2 0 1 0 2 2 0
compose prev values 0 1 0 1 1 0 1 1 1 1 0 0 0 1 1 0 0 0
let edges = 18
let first = 400e-12
let ui = 125e-12
let vh = 0.5 * v(vdd_cell)[0]

let break_max = 0
let break_sn_max = 0
let make_min = 1
let make_max = 0
let float_max = 0
let float_no_change = 0
let tg_max = 0
let sn_max = 0
let missed = 0
let droop = 0
let vtop = v(vdd_cell)[0]

* times are absolute, measured as delays from t = 0
let n = 0
while n lt edges
  if prev[n] eq 0
    set on_x = xsteer.on_a
    set off_x = xsteer.off_a
    set on_y = xsteer.on_b
    set off_y = xsteer.off_b
    set out_x = out_a
  else
    set on_x = xsteer.on_b
    set off_x = xsteer.off_b
    set on_y = xsteer.on_a
    set off_y = xsteer.off_a
    set out_x = out_b
  end
  let start = first + n * ui - 10e-12
  let early = first + n * ui - 100e-12
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let t6 = -1
  let t7 = -1
  let t8 = -1
  let t9 = -1
  let t10 = 1
  let t11 = 1
  meas tran t0 trig at=0 targ v(sl_copy) val=$&vh td=$&start cross=1

  if kind[n] eq 0
    * on no change the strobe edge breaks the connected gate and makes the other one
    meas tran t1 trig at=0 targ v($on_x) val=$&vh td=$&start fall=1
    meas tran t2 trig at=0 targ v($off_x) val=$&vh td=$&start rise=1
    meas tran t3 trig at=0 targ v($on_y) val=$&vh td=$&start rise=1
    meas tran t4 trig at=0 targ v($off_y) val=$&vh td=$&start fall=1
    let broken = t1
    if t2 gt broken
      let broken = t2
    end
    let made = t3
    if t4 lt made
      let made = t4
    end
    let break_max = (broken - t0 gt break_max) ? broken - t0 : break_max
    let make_min = (made - broken lt make_min) ? made - broken : make_min
    let make_max = (made - broken gt make_max) ? made - broken : make_max
  else
    * on a change sn comes first and breaks the connected gate, and the strobe edge makes it again
    meas tran t5 trig at=0 targ v(sn) val=$&vh td=$&early cross=1
    meas tran t6 trig at=0 targ v($out_x) val=$&vh td=$&early cross=1
    meas tran t7 trig at=0 targ v(xsteer.held) val=$&vh td=$&early cross=1
    let after_sn = t5 - 5e-12
    meas tran t1 trig at=0 targ v($on_x) val=$&vh td=$&after_sn fall=1
    meas tran t2 trig at=0 targ v($off_x) val=$&vh td=$&after_sn rise=1
    let broken = t1
    if t2 gt broken
      let broken = t2
    end
    meas tran t3 trig at=0 targ v($on_x) val=$&vh td=$&broken rise=1
    meas tran t4 trig at=0 targ v($off_x) val=$&vh td=$&broken fall=1
    meas tran t8 trig at=0 targ v($on_y) val=$&vh td=$&broken rise=1
    meas tran t9 trig at=0 targ v($off_y) val=$&vh td=$&broken fall=1
    let made = t3
    if t4 lt made
      let made = t4
    end
    let made_y = t8
    if t9 lt made_y
      let made_y = t9
    end
    if made_y lt made
      * with early data the other gate is made before the strobe edge, which breaks it again
      let t10 = -1
      let t11 = -1
      meas tran t10 trig at=0 targ v($on_y) val=$&vh td=$&made_y fall=1
      meas tran t11 trig at=0 targ v($off_y) val=$&vh td=$&made_y rise=1
      let broken_y = (t11 gt t10) ? t11 : t10
      let float_max = (made_y - broken gt float_max) ? made_y - broken : float_max
      let float_max = (made - broken_y gt float_max) ? made - broken_y : float_max
      let make_min = (made - broken_y lt make_min) ? made - broken_y : make_min
    else
      let float_max = (made - broken gt float_max) ? made - broken : float_max
    end
    let break_sn_max = (broken - t5 gt break_sn_max) ? broken - t5 : break_sn_max
    let tg_max = (t7 - t6 gt tg_max) ? t7 - t6 : tg_max
    let sn_max = (t5 - t7 gt sn_max) ? t5 - t7 : sn_max
  end
  * held must stay at its rail while both gates are off
  let until = made
  meas tran held_low min v(xsteer.held) from=$&broken to=$&until
  meas tran held_high max v(xsteer.held) from=$&broken to=$&until
  let away = (vtop - held_low lt held_high) ? vtop - held_low : held_high
  let droop = (away gt droop) ? away : droop
  let missed = missed + (t0 lt 0) + (t1 lt 0) + (t2 lt 0) + (t3 lt 0) + (t4 lt 0) + (t10 lt 0) + (t11 lt 0)
  if kind[n] ne 0
    let missed = missed + (t5 lt 0) + (t6 lt 0) + (t7 lt 0) + (t8 lt 0) + (t9 lt 0)
  end
  let n = n + 1
end

let float_no_change = make_max
if float_no_change gt float_max
  let float_max = float_no_change
end
let break_ps = 1e12 * break_max
let break_sn_ps = 1e12 * break_sn_max
let make_ps = 1e12 * make_min
let make_max_ps = 1e12 * make_max
let float_ps = 1e12 * float_max
let float_no_change_ps = 1e12 * float_no_change
let tg_delay_ps = 1e12 * tg_max
let held_to_sn_ps = 1e12 * sn_max
let idd_ua = -1e6 * idd
let held_droop_mv = 1e3 * droop
print break_ps break_sn_ps make_ps make_max_ps float_ps float_no_change_ps tg_delay_ps held_to_sn_ps held_droop_mv idd_ua missed
.endc
.end
