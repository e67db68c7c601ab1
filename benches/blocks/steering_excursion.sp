* steering excursion bench: largest departure of the connected comparator that sn survives on a no-change bit
.include header.spice
.include cells.spice

* output stages of the comparators and the deskew cell
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=5 asej=4455e-18 adej=4455e-18 psej=201n pdej=201n
Nn out in vss vss nmos_lvt l=21n nfin=4 asej=3564e-18 adej=3564e-18 psej=174n pdej=174n
.ends

vcell vdd_cell 0 {vdd}
vdrive vdrive 0 {vdd}

* sl_copy rises at 400p, 650p and 900p, with gate A connected and held high before each rise
vsl sl_in 0 pulse({vdd} 0 395p 10p 10p 115p 250p)

* Both comparators sit at vdd, so every edge is a no-change bit. The input of driver A is
* rewritten for every step of the sweep.
va a_in 0 pwl(0 0 1n 0)
vb b_in 0 0

xsl sl_in sl_copy vdrive 0 driver
xa a_in out_a vdrive 0 driver
xb b_in out_b vdrive 0 driver

xsteer out_a out_b sl_copy sn vdd_cell 0 steering

* demux input and wire
csn sn 0 {3f*cap_scale}

.control
save v(out_a) v(sn) v(xsteer.sn_local) v(xsteer.held) v(vdrive)
op
let vtop = v(vdrive)
setplot const
let vref = op1.vtop
let leads = vector(3)
let leads[0] = 10e-12
let leads[1] = 25e-12
let leads[2] = 40e-12
let best = vector(3)
let best_frac = vector(3)
let first_fail = vector(3)

* Driver A's input leaves 0 at the slope of a departure in the block bench (vdd in 10p), lead
* before the sl_copy edge at 650p, and turns back at the same slope after 1 to 30p, which sets
* the height that out_a reaches. The sweep stops at the first height that upsets sn or sn_local.
let edge = 650e-12
let ramp = 10e-12
let stop = 900e-12
set j = 0
while $j < 3
  let const.best[$j] = 0
  let const.best_frac[$j] = 0
  let const.first_fail[$j] = -1
  set k = 0
  set failed = 0
  while $k < 30
    if $failed = 0
      let span = ($k + 1) * 1e-12
      let up = (span lt ramp) ? span : ramp
      let t1 = edge - leads[$j]
      let t2 = t1 + up
      let t3 = t2 + span - up + 0.01e-12
      let t4 = t3 + up
      let amp = vref * up / ramp
      alter @va[pwl] = [ 0 0 $&t1 0 $&t2 $&amp $&t3 $&amp $&t4 0 1n 0 ]
      tran 0.5p $&stop
      let from = t1 - 10e-12
      let out_low = 0
      let sn_low = 0
      let local_low = 0
      meas tran out_low min v(out_a) from=$&from to=$&stop
      meas tran sn_low min v(sn) from=$&from to=$&stop
      meas tran local_low min v(xsteer.sn_local) from=$&from to=$&stop
      let height = vref - out_low
      let floor = 0.9 * vref
      if sn_low ge floor
        if local_low ge floor
          let const.best[$j] = height
          let const.best_frac[$j] = height / vref
        else
          let const.first_fail[$j] = height
          set failed = 1
        end
      else
        let const.first_fail[$j] = height
        set failed = 1
      end
      let step_mv = 1e3 * height
      let sn_mv = 1e3 * (vref - sn_low)
      let local_mv = 1e3 * (vref - local_low)
      echo lead $j step $k height_mv $&step_mv sn_dip_mv $&sn_mv sn_local_dip_mv $&local_mv
      destroy $curplot
    end
    let next = $k + 1
    set k = "$&next"
  end
  let next = $j + 1
  set j = "$&next"
end

setplot const
let excursion_max_mv = 1e3 * vecmin(best)
let excursion_max_frac = vecmin(best_frac)
let lead10_max_mv = 1e3 * best[0]
let lead25_max_mv = 1e3 * best[1]
let lead40_max_mv = 1e3 * best[2]
let lead10_fail_mv = 1e3 * first_fail[0]
let lead25_fail_mv = 1e3 * first_fail[1]
let lead40_fail_mv = 1e3 * first_fail[2]
print lead10_max_mv lead25_max_mv lead40_max_mv lead10_fail_mv lead25_fail_mv lead40_fail_mv excursion_max_mv excursion_max_frac
.endc
.end
