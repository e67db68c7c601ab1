* demux block bench: PRBS7 nibbles over two bursts, sampling margins, latency and supply current
.include header.spice
.include cells.spice

* sn edges lead the sl_copy edges by this much
.param lead=35p
* dynamic nodes of the demux float at dc, so the operating point needs a shunt
.options rshunt=1e9

* output stages of the steering, deskew and gate_delay cells
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=5 asej=4455e-18 adej=4455e-18 psej=201n pdej=201n
Nn out in vss vss nmos_lvt l=21n nfin=4 asej=3564e-18 adej=3564e-18 psej=174n pdej=174n
.ends

vcell vdd_cell 0 {vdd}
vdrive vdrive 0 {vdd}

* Burst 1 has 18 strobe edges from 1200p, so its last nibble is partial. The gate is high from
* 600p to 3700p and again from 4300p. Burst 2 has 16 data edges and 4 postamble edges from 4700p.
* All sources are complemented by the drivers.
vsl sl_in 0 pwl(0p {vdd} 1195p {vdd} 1205p 0 1320p 0 1330p {vdd} 1445p {vdd} 1455p 0 1570p 0
+ 1580p {vdd} 1695p {vdd} 1705p 0 1820p 0 1830p {vdd} 1945p {vdd} 1955p 0 2070p 0 2080p {vdd}
+ 2195p {vdd} 2205p 0 2320p 0 2330p {vdd} 2445p {vdd} 2455p 0 2570p 0 2580p {vdd} 2695p {vdd} 2705p 0
+ 2820p 0 2830p {vdd} 2945p {vdd} 2955p 0 3070p 0 3080p {vdd} 3195p {vdd} 3205p 0 3320p 0 3330p {vdd}
+ 4695p {vdd} 4705p 0 4820p 0 4830p {vdd} 4945p {vdd} 4955p 0 5070p 0 5080p {vdd} 5195p {vdd} 5205p 0
+ 5320p 0 5330p {vdd} 5445p {vdd} 5455p 0 5570p 0 5580p {vdd} 5695p {vdd} 5705p 0 5820p 0 5830p {vdd}
+ 5945p {vdd} 5955p 0 6070p 0 6080p {vdd} 6195p {vdd} 6205p 0 6320p 0 6330p {vdd} 6445p {vdd} 6455p 0
+ 6570p 0 6580p {vdd} 6695p {vdd} 6705p 0 6820p 0 6830p {vdd} 6945p {vdd} 6955p 0 7070p 0 7080p {vdd})
vslb slb_in 0 pwl(0p 0 1195p 0 1205p {vdd} 1320p {vdd} 1330p 0 1445p 0 1455p {vdd} 1570p {vdd}
+ 1580p 0 1695p 0 1705p {vdd} 1820p {vdd} 1830p 0 1945p 0 1955p {vdd} 2070p {vdd} 2080p 0 2195p 0
+ 2205p {vdd} 2320p {vdd} 2330p 0 2445p 0 2455p {vdd} 2570p {vdd} 2580p 0 2695p 0 2705p {vdd}
+ 2820p {vdd} 2830p 0 2945p 0 2955p {vdd} 3070p {vdd} 3080p 0 3195p 0 3205p {vdd} 3320p {vdd} 3330p 0
+ 4695p 0 4705p {vdd} 4820p {vdd} 4830p 0 4945p 0 4955p {vdd} 5070p {vdd} 5080p 0 5195p 0 5205p {vdd}
+ 5320p {vdd} 5330p 0 5445p 0 5455p {vdd} 5570p {vdd} 5580p 0 5695p 0 5705p {vdd} 5820p {vdd} 5830p 0
+ 5945p 0 5955p {vdd} 6070p {vdd} 6080p 0 6195p 0 6205p {vdd} 6320p {vdd} 6330p 0 6445p 0 6455p {vdd}
+ 6570p {vdd} 6580p 0 6695p 0 6705p {vdd} 6820p {vdd} 6830p 0 6945p 0 6955p {vdd} 7070p {vdd} 7080p 0)
vgate gate_in 0 pwl(0p {vdd} 595p {vdd} 605p 0 3695p 0 3705p {vdd} 4295p {vdd} 4305p 0)
vsn sn_in 0 pwl(0p 0 995p 0 1005p {vdd} 1620p {vdd} 1630p 0 1870p 0 1880p {vdd} 2370p {vdd} 2380p 0
+ 2495p 0 2505p {vdd} 2620p {vdd} 2630p 0 2745p 0 2755p {vdd} 3120p {vdd} 3130p 0 4870p 0 4880p {vdd}
+ 5120p {vdd} 5130p 0 5245p 0 5255p {vdd} 5620p {vdd} 5630p 0 5745p 0 5755p {vdd} 5870p {vdd} 5880p 0
+ 6120p 0 6130p {vdd} 6370p {vdd} 6380p 0) td={200p-lead}

xsl sl_in sl_copy vdrive 0 driver
xslb slb_in slb_copy vdrive 0 driver
xgate gate_in gate vdrive 0 driver
xsn sn_in sn vdrive 0 driver

xdemux sn sl_copy slb_copy gate q0 q1 q2 q3 vdd_cell 0 demux

* read FIFO inputs and wire
cq0 q0 0 {1f*cap_scale}
cq1 q1 0 {1f*cap_scale}
cq2 q2 0 {1f*cap_scale}
cq3 q3 0 {1f*cap_scale}

.control
setplot const
compose sent values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
compose reads values 1895e-12 2395e-12 2895e-12 3395e-12 5395e-12 5895e-12 6395e-12 6895e-12
let nibbles = 8
let nominal = 35e-12
let steps = 5
let late_pass = 0
let late_fail = 60e-12
let early_pass = 0
let early_fail = 100e-12
let errors = -1
let idd_ua = 0
let q_update = 0
let run = 0

* run 0 is nominal, then bisection moves sn later and earlier until bits fail
while run le 2 * steps
  if run eq 0
    let shift = 0
  else
    if run le steps
      let shift = -(late_pass + late_fail) / 2
    else
      let shift = (early_pass + early_fail) / 2
    end
  end
  let trial = nominal + shift
  alterparam lead = $&trial
  reset
  tran 1p 7400p

  if run eq 0
    meas tran idd avg i(vcell) from=1200p to=3450p
    * q1 falls after the edge of bit 11 and rises after the edge of bit 15 of burst 1
    meas tran q_fall trig v(sl_copy) val=0.35 td=2540p cross=1 targ v(q1) val=0.35 td=2540p fall=1
    meas tran q_rise trig v(sl_copy) val=0.35 td=3040p cross=1 targ v(q1) val=0.35 td=3040p rise=1
    let idd_ua = -1e6 * idd
    let q_update = (q_fall gt q_rise) ? 1e12 * q_fall : 1e12 * q_rise
  end

  linearize v(q0) v(q1) v(q2) v(q3)
  let wrong = 0
  let k = 0
  while k lt nibbles
    let at = floor(reads[k] / 1e-12 + 0.5)
    let wrong = wrong + ((v(q0)[at] gt 0.35) ne sent[4 * k])
    let wrong = wrong + ((v(q1)[at] gt 0.35) ne sent[4 * k + 1])
    let wrong = wrong + ((v(q2)[at] gt 0.35) ne sent[4 * k + 2])
    let wrong = wrong + ((v(q3)[at] gt 0.35) ne sent[4 * k + 3])
    let k = k + 1
  end

  if run eq 0
    let errors = wrong
  else
    if run le steps
      if wrong eq 0
        let late_pass = -shift
      else
        let late_fail = -shift
      end
    else
      if wrong eq 0
        let early_pass = shift
      else
        let early_fail = shift
      end
    end
  end
  let run = run + 1
end

setplot const
let bits = 4 * nibbles
let setup_ps = 1e12 * late_pass
let hold_ps = 1e12 * early_pass
let q_update_after_edge_ps = q_update
print errors bits setup_ps hold_ps q_update_after_edge_ps idd_ua
.endc
.end
