v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {400 fins: 20 ohm on, with R2 gives 40 ohm} 60 -150 0 0 0.2 0.2 {}
T {R2 halves the PMOS share of the 50 ohm, so data and strobe swings sit mid-window} 60 -120 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=rx}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=odt_n}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vddq}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 -60 0 0 {name=Npu model=pmos_lvt l=21n nfin=400}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=odt_n}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vddq}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=mid}
C {res.sym} 120 0 0 0 {name=R2 value="\{20*res_scale\}"}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=rx}
C {res.sym} 220 0 0 0 {name=R1 value="\{10*res_scale\}"}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=rx}
C {capa.sym} 320 0 0 0 {name=Cmid value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=vss}
C {capa.sym} 420 0 0 0 {name=Crx value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=rx}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=vss}
