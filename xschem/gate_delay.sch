v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The TSPC output stage inverts, so div_q fed back as data toggles on every rising edge of sl_delayed.} -400 -300 0 0 0.25 0.25 {}
T {While gate is low Ndiv_reset holds div_q high (rclk low) and Ndiv_hold opens the pull-down, so strobe chatter cannot reach rclk.} -400 -270 0 0 0.25 0.25 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=sl}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=slb}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=gate_in}
C {ipin.sym} -400 20 0 0 {name=p4 lab=fine0}
C {ipin.sym} -400 60 0 0 {name=p5 lab=fine1}
C {ipin.sym} -400 100 0 0 {name=p6 lab=fine2}
C {opin.sym} -400 140 0 0 {name=p7 lab=sl_delayed}
C {opin.sym} -400 180 0 0 {name=p8 lab=slb_delayed}
C {opin.sym} -400 220 0 0 {name=p9 lab=gate}
C {opin.sym} -400 260 0 0 {name=p10 lab=rclk}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 340 0 0 {name=p12 lab=vss}
C {devices/pfet.sym} 0 -100 0 0 {name=Nsl_buf1_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=sl_buf1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=sl}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {small input load} -40 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 -100 0 0 {name=Nsl_buf1_n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=sl_buf1}
C {lab_pin.sym} 260 -100 0 0 {name=l6 lab=sl}
C {lab_pin.sym} 300 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 300 -100 0 0 {name=l8 lab=vss}
T {small input load} 240 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 -100 0 0 {name=Nsl_buf2_p model=pmos_lvt l=21n nfin=14}
C {lab_pin.sym} 580 -130 0 0 {name=l9 lab=sl_buf2}
C {lab_pin.sym} 540 -100 0 0 {name=l10 lab=sl_buf1}
C {lab_pin.sym} 580 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l12 lab=vdd}
T {fanout 3.4} 520 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 -100 0 0 {name=Nsl_buf2_n model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 860 -130 0 0 {name=l13 lab=sl_buf2}
C {lab_pin.sym} 820 -100 0 0 {name=l14 lab=sl_buf1}
C {lab_pin.sym} 860 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 860 -100 0 0 {name=l16 lab=vss}
T {fanout 3.4} 800 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 -100 0 0 {name=Nsl_buf3_p model=pmos_lvt l=21n nfin=44}
C {lab_pin.sym} 1140 -130 0 0 {name=l17 lab=sl_buf3}
C {lab_pin.sym} 1100 -100 0 0 {name=l18 lab=sl_buf2}
C {lab_pin.sym} 1140 -70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1140 -100 0 0 {name=l20 lab=vdd}
T {fanout 3.2} 1080 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 -100 0 0 {name=Nsl_buf3_n model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1420 -130 0 0 {name=l21 lab=sl_buf3}
C {lab_pin.sym} 1380 -100 0 0 {name=l22 lab=sl_buf2}
C {lab_pin.sym} 1420 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l24 lab=vss}
T {fanout 3.2} 1360 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 -100 0 0 {name=Nsl_buf4_p model=pmos_lvt l=21n nfin=128}
C {lab_pin.sym} 1700 -130 0 0 {name=l25 lab=sl_delayed}
C {lab_pin.sym} 1660 -100 0 0 {name=l26 lab=sl_buf3}
C {lab_pin.sym} 1700 -70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1700 -100 0 0 {name=l28 lab=vdd}
T {drives 88 fF byte wire} 1640 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 -100 0 0 {name=Nsl_buf4_n model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 1980 -130 0 0 {name=l29 lab=sl_delayed}
C {lab_pin.sym} 1940 -100 0 0 {name=l30 lab=sl_buf3}
C {lab_pin.sym} 1980 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1980 -100 0 0 {name=l32 lab=vss}
T {drives 88 fF byte wire} 1920 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 140 0 0 {name=Nslb_buf1_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 110 0 0 {name=l33 lab=slb_buf1}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=slb}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l36 lab=vdd}
T {small input load} -40 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 140 0 0 {name=Nslb_buf1_n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 300 110 0 0 {name=l37 lab=slb_buf1}
C {lab_pin.sym} 260 140 0 0 {name=l38 lab=slb}
C {lab_pin.sym} 300 170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 300 140 0 0 {name=l40 lab=vss}
T {small input load} 240 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 140 0 0 {name=Nslb_buf2_p model=pmos_lvt l=21n nfin=14}
C {lab_pin.sym} 580 110 0 0 {name=l41 lab=slb_buf2}
C {lab_pin.sym} 540 140 0 0 {name=l42 lab=slb_buf1}
C {lab_pin.sym} 580 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 140 0 0 {name=l44 lab=vdd}
T {fanout 3.4} 520 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 140 0 0 {name=Nslb_buf2_n model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 860 110 0 0 {name=l45 lab=slb_buf2}
C {lab_pin.sym} 820 140 0 0 {name=l46 lab=slb_buf1}
C {lab_pin.sym} 860 170 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 860 140 0 0 {name=l48 lab=vss}
T {fanout 3.4} 800 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 140 0 0 {name=Nslb_buf3_p model=pmos_lvt l=21n nfin=44}
C {lab_pin.sym} 1140 110 0 0 {name=l49 lab=slb_buf3}
C {lab_pin.sym} 1100 140 0 0 {name=l50 lab=slb_buf2}
C {lab_pin.sym} 1140 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1140 140 0 0 {name=l52 lab=vdd}
T {fanout 3.2} 1080 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 140 0 0 {name=Nslb_buf3_n model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1420 110 0 0 {name=l53 lab=slb_buf3}
C {lab_pin.sym} 1380 140 0 0 {name=l54 lab=slb_buf2}
C {lab_pin.sym} 1420 170 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1420 140 0 0 {name=l56 lab=vss}
T {fanout 3.2} 1360 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 140 0 0 {name=Nslb_buf4_p model=pmos_lvt l=21n nfin=128}
C {lab_pin.sym} 1700 110 0 0 {name=l57 lab=slb_delayed}
C {lab_pin.sym} 1660 140 0 0 {name=l58 lab=slb_buf3}
C {lab_pin.sym} 1700 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1700 140 0 0 {name=l60 lab=vdd}
T {drives 88 fF byte wire} 1640 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 140 0 0 {name=Nslb_buf4_n model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 1980 110 0 0 {name=l61 lab=slb_delayed}
C {lab_pin.sym} 1940 140 0 0 {name=l62 lab=slb_buf3}
C {lab_pin.sym} 1980 170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1980 140 0 0 {name=l64 lab=vss}
T {drives 88 fF byte wire} 1920 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 380 0 0 {name=Nline0_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 350 0 0 {name=l65 lab=line0}
C {lab_pin.sym} -20 380 0 0 {name=l66 lab=gate_in}
C {lab_pin.sym} 20 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 380 0 0 {name=l68 lab=vdd}
T {input buffer} -40 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 380 0 0 {name=Nline0_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 350 0 0 {name=l69 lab=line0}
C {lab_pin.sym} 260 380 0 0 {name=l70 lab=gate_in}
C {lab_pin.sym} 300 410 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 300 380 0 0 {name=l72 lab=vss}
T {input buffer} 240 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 380 0 0 {name=Ntap0_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 350 0 0 {name=l73 lab=tap0}
C {lab_pin.sym} 540 380 0 0 {name=l74 lab=line0}
C {lab_pin.sym} 580 410 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 580 380 0 0 {name=l76 lab=vdd}
T {code 0 tap} 520 430 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 380 0 0 {name=Ntap0_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 350 0 0 {name=l77 lab=tap0}
C {lab_pin.sym} 820 380 0 0 {name=l78 lab=line0}
C {lab_pin.sym} 860 410 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 860 380 0 0 {name=l80 lab=vss}
T {code 0 tap} 800 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 620 0 0 {name=Nslow1_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 590 0 0 {name=l81 lab=slow1}
C {lab_pin.sym} -20 620 0 0 {name=l82 lab=tap0}
C {lab_pin.sym} 20 650 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 620 0 0 {name=l84 lab=vdd}
T {weak, into Cslow1} -40 670 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 620 0 0 {name=Nslow1_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 590 0 0 {name=l85 lab=slow1}
C {lab_pin.sym} 260 620 0 0 {name=l86 lab=tap0}
C {lab_pin.sym} 300 650 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 300 620 0 0 {name=l88 lab=vss}
T {weak, into Cslow1} 240 670 0 0 0.2 0.2 {}
C {capa.sym} 560 620 0 0 {name=Cslow1 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 590 0 0 {name=l89 lab=slow1}
C {lab_pin.sym} 560 650 0 0 {name=l90 lab=vss}
T {sets the 62 ps step} 520 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 620 0 0 {name=Ntap1_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 590 0 0 {name=l91 lab=tap1}
C {lab_pin.sym} 820 620 0 0 {name=l92 lab=slow1}
C {lab_pin.sym} 860 650 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 860 620 0 0 {name=l94 lab=vdd}
T {restores the edge} 800 670 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 620 0 0 {name=Ntap1_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 590 0 0 {name=l95 lab=tap1}
C {lab_pin.sym} 1100 620 0 0 {name=l96 lab=slow1}
C {lab_pin.sym} 1140 650 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1140 620 0 0 {name=l98 lab=vss}
T {restores the edge} 1080 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 860 0 0 {name=Nslow2_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=slow2}
C {lab_pin.sym} -20 860 0 0 {name=l100 lab=tap1}
C {lab_pin.sym} 20 890 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 860 0 0 {name=l102 lab=vdd}
T {weak, into Cslow2} -40 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 860 0 0 {name=Nslow2_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 830 0 0 {name=l103 lab=slow2}
C {lab_pin.sym} 260 860 0 0 {name=l104 lab=tap1}
C {lab_pin.sym} 300 890 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 300 860 0 0 {name=l106 lab=vss}
T {weak, into Cslow2} 240 910 0 0 0.2 0.2 {}
C {capa.sym} 560 860 0 0 {name=Cslow2 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 830 0 0 {name=l107 lab=slow2}
C {lab_pin.sym} 560 890 0 0 {name=l108 lab=vss}
T {sets the 62 ps step} 520 910 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 860 0 0 {name=Ntap2_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 830 0 0 {name=l109 lab=tap2}
C {lab_pin.sym} 820 860 0 0 {name=l110 lab=slow2}
C {lab_pin.sym} 860 890 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 860 860 0 0 {name=l112 lab=vdd}
T {restores the edge} 800 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 860 0 0 {name=Ntap2_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 830 0 0 {name=l113 lab=tap2}
C {lab_pin.sym} 1100 860 0 0 {name=l114 lab=slow2}
C {lab_pin.sym} 1140 890 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1140 860 0 0 {name=l116 lab=vss}
T {restores the edge} 1080 910 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1100 0 0 {name=Nslow3_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l117 lab=slow3}
C {lab_pin.sym} -20 1100 0 0 {name=l118 lab=tap2}
C {lab_pin.sym} 20 1130 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l120 lab=vdd}
T {weak, into Cslow3} -40 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1100 0 0 {name=Nslow3_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 1070 0 0 {name=l121 lab=slow3}
C {lab_pin.sym} 260 1100 0 0 {name=l122 lab=tap2}
C {lab_pin.sym} 300 1130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 300 1100 0 0 {name=l124 lab=vss}
T {weak, into Cslow3} 240 1150 0 0 0.2 0.2 {}
C {capa.sym} 560 1100 0 0 {name=Cslow3 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 1070 0 0 {name=l125 lab=slow3}
C {lab_pin.sym} 560 1130 0 0 {name=l126 lab=vss}
T {sets the 62 ps step} 520 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 1100 0 0 {name=Ntap3_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1070 0 0 {name=l127 lab=tap3}
C {lab_pin.sym} 820 1100 0 0 {name=l128 lab=slow3}
C {lab_pin.sym} 860 1130 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 860 1100 0 0 {name=l130 lab=vdd}
T {restores the edge} 800 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1100 0 0 {name=Ntap3_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 1070 0 0 {name=l131 lab=tap3}
C {lab_pin.sym} 1100 1100 0 0 {name=l132 lab=slow3}
C {lab_pin.sym} 1140 1130 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1140 1100 0 0 {name=l134 lab=vss}
T {restores the edge} 1080 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1340 0 0 {name=Nslow4_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1310 0 0 {name=l135 lab=slow4}
C {lab_pin.sym} -20 1340 0 0 {name=l136 lab=tap3}
C {lab_pin.sym} 20 1370 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1340 0 0 {name=l138 lab=vdd}
T {weak, into Cslow4} -40 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1340 0 0 {name=Nslow4_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 1310 0 0 {name=l139 lab=slow4}
C {lab_pin.sym} 260 1340 0 0 {name=l140 lab=tap3}
C {lab_pin.sym} 300 1370 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 300 1340 0 0 {name=l142 lab=vss}
T {weak, into Cslow4} 240 1390 0 0 0.2 0.2 {}
C {capa.sym} 560 1340 0 0 {name=Cslow4 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 1310 0 0 {name=l143 lab=slow4}
C {lab_pin.sym} 560 1370 0 0 {name=l144 lab=vss}
T {sets the 62 ps step} 520 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 1340 0 0 {name=Ntap4_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1310 0 0 {name=l145 lab=tap4}
C {lab_pin.sym} 820 1340 0 0 {name=l146 lab=slow4}
C {lab_pin.sym} 860 1370 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 860 1340 0 0 {name=l148 lab=vdd}
T {restores the edge} 800 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1340 0 0 {name=Ntap4_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 1310 0 0 {name=l149 lab=tap4}
C {lab_pin.sym} 1100 1340 0 0 {name=l150 lab=slow4}
C {lab_pin.sym} 1140 1370 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1140 1340 0 0 {name=l152 lab=vss}
T {restores the edge} 1080 1390 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1580 0 0 {name=Nslow5_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1550 0 0 {name=l153 lab=slow5}
C {lab_pin.sym} -20 1580 0 0 {name=l154 lab=tap4}
C {lab_pin.sym} 20 1610 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1580 0 0 {name=l156 lab=vdd}
T {weak, into Cslow5} -40 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1580 0 0 {name=Nslow5_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 1550 0 0 {name=l157 lab=slow5}
C {lab_pin.sym} 260 1580 0 0 {name=l158 lab=tap4}
C {lab_pin.sym} 300 1610 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 300 1580 0 0 {name=l160 lab=vss}
T {weak, into Cslow5} 240 1630 0 0 0.2 0.2 {}
C {capa.sym} 560 1580 0 0 {name=Cslow5 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 1550 0 0 {name=l161 lab=slow5}
C {lab_pin.sym} 560 1610 0 0 {name=l162 lab=vss}
T {sets the 62 ps step} 520 1630 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 1580 0 0 {name=Ntap5_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1550 0 0 {name=l163 lab=tap5}
C {lab_pin.sym} 820 1580 0 0 {name=l164 lab=slow5}
C {lab_pin.sym} 860 1610 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 860 1580 0 0 {name=l166 lab=vdd}
T {restores the edge} 800 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1580 0 0 {name=Ntap5_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 1550 0 0 {name=l167 lab=tap5}
C {lab_pin.sym} 1100 1580 0 0 {name=l168 lab=slow5}
C {lab_pin.sym} 1140 1610 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1140 1580 0 0 {name=l170 lab=vss}
T {restores the edge} 1080 1630 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1820 0 0 {name=Nslow6_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1790 0 0 {name=l171 lab=slow6}
C {lab_pin.sym} -20 1820 0 0 {name=l172 lab=tap5}
C {lab_pin.sym} 20 1850 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l174 lab=vdd}
T {weak, into Cslow6} -40 1870 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1820 0 0 {name=Nslow6_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 1790 0 0 {name=l175 lab=slow6}
C {lab_pin.sym} 260 1820 0 0 {name=l176 lab=tap5}
C {lab_pin.sym} 300 1850 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 300 1820 0 0 {name=l178 lab=vss}
T {weak, into Cslow6} 240 1870 0 0 0.2 0.2 {}
C {capa.sym} 560 1820 0 0 {name=Cslow6 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 1790 0 0 {name=l179 lab=slow6}
C {lab_pin.sym} 560 1850 0 0 {name=l180 lab=vss}
T {sets the 62 ps step} 520 1870 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 1820 0 0 {name=Ntap6_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1790 0 0 {name=l181 lab=tap6}
C {lab_pin.sym} 820 1820 0 0 {name=l182 lab=slow6}
C {lab_pin.sym} 860 1850 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 860 1820 0 0 {name=l184 lab=vdd}
T {restores the edge} 800 1870 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1820 0 0 {name=Ntap6_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 1790 0 0 {name=l185 lab=tap6}
C {lab_pin.sym} 1100 1820 0 0 {name=l186 lab=slow6}
C {lab_pin.sym} 1140 1850 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1140 1820 0 0 {name=l188 lab=vss}
T {restores the edge} 1080 1870 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 2060 0 0 {name=Nslow7_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2030 0 0 {name=l189 lab=slow7}
C {lab_pin.sym} -20 2060 0 0 {name=l190 lab=tap6}
C {lab_pin.sym} 20 2090 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 20 2060 0 0 {name=l192 lab=vdd}
T {weak, into Cslow7} -40 2110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 2060 0 0 {name=Nslow7_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 2030 0 0 {name=l193 lab=slow7}
C {lab_pin.sym} 260 2060 0 0 {name=l194 lab=tap6}
C {lab_pin.sym} 300 2090 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 300 2060 0 0 {name=l196 lab=vss}
T {weak, into Cslow7} 240 2110 0 0 0.2 0.2 {}
C {capa.sym} 560 2060 0 0 {name=Cslow7 value="\{4.1f*cap_scale\}"}
C {lab_pin.sym} 560 2030 0 0 {name=l197 lab=slow7}
C {lab_pin.sym} 560 2090 0 0 {name=l198 lab=vss}
T {sets the 62 ps step} 520 2110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 2060 0 0 {name=Ntap7_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 2030 0 0 {name=l199 lab=tap7}
C {lab_pin.sym} 820 2060 0 0 {name=l200 lab=slow7}
C {lab_pin.sym} 860 2090 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 860 2060 0 0 {name=l202 lab=vdd}
T {restores the edge} 800 2110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 2060 0 0 {name=Ntap7_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 2030 0 0 {name=l203 lab=tap7}
C {lab_pin.sym} 1100 2060 0 0 {name=l204 lab=slow7}
C {lab_pin.sym} 1140 2090 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1140 2060 0 0 {name=l206 lab=vss}
T {restores the edge} 1080 2110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 2300 0 0 {name=Nfine0_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2270 0 0 {name=l207 lab=fine0_b}
C {lab_pin.sym} -20 2300 0 0 {name=l208 lab=fine0}
C {lab_pin.sym} 20 2330 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 20 2300 0 0 {name=l210 lab=vdd}
T {static select} -40 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 2300 0 0 {name=Nfine0_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 2270 0 0 {name=l211 lab=fine0_b}
C {lab_pin.sym} 260 2300 0 0 {name=l212 lab=fine0}
C {lab_pin.sym} 300 2330 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 300 2300 0 0 {name=l214 lab=vss}
T {static select} 240 2350 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 2300 0 0 {name=Nfine1_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 2270 0 0 {name=l215 lab=fine1_b}
C {lab_pin.sym} 540 2300 0 0 {name=l216 lab=fine1}
C {lab_pin.sym} 580 2330 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 580 2300 0 0 {name=l218 lab=vdd}
T {static select} 520 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 2300 0 0 {name=Nfine1_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 2270 0 0 {name=l219 lab=fine1_b}
C {lab_pin.sym} 820 2300 0 0 {name=l220 lab=fine1}
C {lab_pin.sym} 860 2330 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 860 2300 0 0 {name=l222 lab=vss}
T {static select} 800 2350 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 2300 0 0 {name=Nfine2_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 2270 0 0 {name=l223 lab=fine2_b}
C {lab_pin.sym} 1100 2300 0 0 {name=l224 lab=fine2}
C {lab_pin.sym} 1140 2330 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1140 2300 0 0 {name=l226 lab=vdd}
T {static select} 1080 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2300 0 0 {name=Nfine2_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 2270 0 0 {name=l227 lab=fine2_b}
C {lab_pin.sym} 1380 2300 0 0 {name=l228 lab=fine2}
C {lab_pin.sym} 1420 2330 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=l230 lab=vss}
T {static select} 1360 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2540 0 0 {name=Nmux0_0a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2510 0 0 {name=l231 lab=tap0}
C {lab_pin.sym} -20 2540 0 0 {name=l232 lab=fine0_b}
C {lab_pin.sym} 20 2570 0 0 {name=l233 lab=mux0_0}
C {lab_pin.sym} 20 2540 0 0 {name=l234 lab=vss}
T {fine0 low} -40 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 280 2540 0 0 {name=Nmux0_0a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 2510 0 0 {name=l235 lab=tap0}
C {lab_pin.sym} 260 2540 0 0 {name=l236 lab=fine0}
C {lab_pin.sym} 300 2570 0 0 {name=l237 lab=mux0_0}
C {lab_pin.sym} 300 2540 0 0 {name=l238 lab=vdd}
T {fine0 low} 240 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 2540 0 0 {name=Nmux0_0b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 2510 0 0 {name=l239 lab=tap1}
C {lab_pin.sym} 540 2540 0 0 {name=l240 lab=fine0}
C {lab_pin.sym} 580 2570 0 0 {name=l241 lab=mux0_0}
C {lab_pin.sym} 580 2540 0 0 {name=l242 lab=vss}
T {fine0 high} 520 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 2540 0 0 {name=Nmux0_0b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 2510 0 0 {name=l243 lab=tap1}
C {lab_pin.sym} 820 2540 0 0 {name=l244 lab=fine0_b}
C {lab_pin.sym} 860 2570 0 0 {name=l245 lab=mux0_0}
C {lab_pin.sym} 860 2540 0 0 {name=l246 lab=vdd}
T {fine0 high} 800 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 2540 0 0 {name=Nmux0_1a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 2510 0 0 {name=l247 lab=tap2}
C {lab_pin.sym} 1100 2540 0 0 {name=l248 lab=fine0_b}
C {lab_pin.sym} 1140 2570 0 0 {name=l249 lab=mux0_1}
C {lab_pin.sym} 1140 2540 0 0 {name=l250 lab=vss}
T {fine0 low} 1080 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 2540 0 0 {name=Nmux0_1a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 2510 0 0 {name=l251 lab=tap2}
C {lab_pin.sym} 1380 2540 0 0 {name=l252 lab=fine0}
C {lab_pin.sym} 1420 2570 0 0 {name=l253 lab=mux0_1}
C {lab_pin.sym} 1420 2540 0 0 {name=l254 lab=vdd}
T {fine0 low} 1360 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 2540 0 0 {name=Nmux0_1b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 2510 0 0 {name=l255 lab=tap3}
C {lab_pin.sym} 1660 2540 0 0 {name=l256 lab=fine0}
C {lab_pin.sym} 1700 2570 0 0 {name=l257 lab=mux0_1}
C {lab_pin.sym} 1700 2540 0 0 {name=l258 lab=vss}
T {fine0 high} 1640 2590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1960 2540 0 0 {name=Nmux0_1b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 2510 0 0 {name=l259 lab=tap3}
C {lab_pin.sym} 1940 2540 0 0 {name=l260 lab=fine0_b}
C {lab_pin.sym} 1980 2570 0 0 {name=l261 lab=mux0_1}
C {lab_pin.sym} 1980 2540 0 0 {name=l262 lab=vdd}
T {fine0 high} 1920 2590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2780 0 0 {name=Nmux0_2a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2750 0 0 {name=l263 lab=tap4}
C {lab_pin.sym} -20 2780 0 0 {name=l264 lab=fine0_b}
C {lab_pin.sym} 20 2810 0 0 {name=l265 lab=mux0_2}
C {lab_pin.sym} 20 2780 0 0 {name=l266 lab=vss}
T {fine0 low} -40 2830 0 0 0.2 0.2 {}
C {devices/pfet.sym} 280 2780 0 0 {name=Nmux0_2a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 2750 0 0 {name=l267 lab=tap4}
C {lab_pin.sym} 260 2780 0 0 {name=l268 lab=fine0}
C {lab_pin.sym} 300 2810 0 0 {name=l269 lab=mux0_2}
C {lab_pin.sym} 300 2780 0 0 {name=l270 lab=vdd}
T {fine0 low} 240 2830 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 2780 0 0 {name=Nmux0_2b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 2750 0 0 {name=l271 lab=tap5}
C {lab_pin.sym} 540 2780 0 0 {name=l272 lab=fine0}
C {lab_pin.sym} 580 2810 0 0 {name=l273 lab=mux0_2}
C {lab_pin.sym} 580 2780 0 0 {name=l274 lab=vss}
T {fine0 high} 520 2830 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 2780 0 0 {name=Nmux0_2b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 2750 0 0 {name=l275 lab=tap5}
C {lab_pin.sym} 820 2780 0 0 {name=l276 lab=fine0_b}
C {lab_pin.sym} 860 2810 0 0 {name=l277 lab=mux0_2}
C {lab_pin.sym} 860 2780 0 0 {name=l278 lab=vdd}
T {fine0 high} 800 2830 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 2780 0 0 {name=Nmux0_3a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 2750 0 0 {name=l279 lab=tap6}
C {lab_pin.sym} 1100 2780 0 0 {name=l280 lab=fine0_b}
C {lab_pin.sym} 1140 2810 0 0 {name=l281 lab=mux0_3}
C {lab_pin.sym} 1140 2780 0 0 {name=l282 lab=vss}
T {fine0 low} 1080 2830 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 2780 0 0 {name=Nmux0_3a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 2750 0 0 {name=l283 lab=tap6}
C {lab_pin.sym} 1380 2780 0 0 {name=l284 lab=fine0}
C {lab_pin.sym} 1420 2810 0 0 {name=l285 lab=mux0_3}
C {lab_pin.sym} 1420 2780 0 0 {name=l286 lab=vdd}
T {fine0 low} 1360 2830 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 2780 0 0 {name=Nmux0_3b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 2750 0 0 {name=l287 lab=tap7}
C {lab_pin.sym} 1660 2780 0 0 {name=l288 lab=fine0}
C {lab_pin.sym} 1700 2810 0 0 {name=l289 lab=mux0_3}
C {lab_pin.sym} 1700 2780 0 0 {name=l290 lab=vss}
T {fine0 high} 1640 2830 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1960 2780 0 0 {name=Nmux0_3b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 2750 0 0 {name=l291 lab=tap7}
C {lab_pin.sym} 1940 2780 0 0 {name=l292 lab=fine0_b}
C {lab_pin.sym} 1980 2810 0 0 {name=l293 lab=mux0_3}
C {lab_pin.sym} 1980 2780 0 0 {name=l294 lab=vdd}
T {fine0 high} 1920 2830 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 3020 0 0 {name=Nmux1_0a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2990 0 0 {name=l295 lab=mux0_0}
C {lab_pin.sym} -20 3020 0 0 {name=l296 lab=fine1_b}
C {lab_pin.sym} 20 3050 0 0 {name=l297 lab=mux1_0}
C {lab_pin.sym} 20 3020 0 0 {name=l298 lab=vss}
T {fine1 low} -40 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 280 3020 0 0 {name=Nmux1_0a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 2990 0 0 {name=l299 lab=mux0_0}
C {lab_pin.sym} 260 3020 0 0 {name=l300 lab=fine1}
C {lab_pin.sym} 300 3050 0 0 {name=l301 lab=mux1_0}
C {lab_pin.sym} 300 3020 0 0 {name=l302 lab=vdd}
T {fine1 low} 240 3070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 3020 0 0 {name=Nmux1_0b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 2990 0 0 {name=l303 lab=mux0_1}
C {lab_pin.sym} 540 3020 0 0 {name=l304 lab=fine1}
C {lab_pin.sym} 580 3050 0 0 {name=l305 lab=mux1_0}
C {lab_pin.sym} 580 3020 0 0 {name=l306 lab=vss}
T {fine1 high} 520 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 3020 0 0 {name=Nmux1_0b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 2990 0 0 {name=l307 lab=mux0_1}
C {lab_pin.sym} 820 3020 0 0 {name=l308 lab=fine1_b}
C {lab_pin.sym} 860 3050 0 0 {name=l309 lab=mux1_0}
C {lab_pin.sym} 860 3020 0 0 {name=l310 lab=vdd}
T {fine1 high} 800 3070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 3020 0 0 {name=Nmux1_1a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 2990 0 0 {name=l311 lab=mux0_2}
C {lab_pin.sym} 1100 3020 0 0 {name=l312 lab=fine1_b}
C {lab_pin.sym} 1140 3050 0 0 {name=l313 lab=mux1_1}
C {lab_pin.sym} 1140 3020 0 0 {name=l314 lab=vss}
T {fine1 low} 1080 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 3020 0 0 {name=Nmux1_1a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 2990 0 0 {name=l315 lab=mux0_2}
C {lab_pin.sym} 1380 3020 0 0 {name=l316 lab=fine1}
C {lab_pin.sym} 1420 3050 0 0 {name=l317 lab=mux1_1}
C {lab_pin.sym} 1420 3020 0 0 {name=l318 lab=vdd}
T {fine1 low} 1360 3070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 3020 0 0 {name=Nmux1_1b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 2990 0 0 {name=l319 lab=mux0_3}
C {lab_pin.sym} 1660 3020 0 0 {name=l320 lab=fine1}
C {lab_pin.sym} 1700 3050 0 0 {name=l321 lab=mux1_1}
C {lab_pin.sym} 1700 3020 0 0 {name=l322 lab=vss}
T {fine1 high} 1640 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1960 3020 0 0 {name=Nmux1_1b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 2990 0 0 {name=l323 lab=mux0_3}
C {lab_pin.sym} 1940 3020 0 0 {name=l324 lab=fine1_b}
C {lab_pin.sym} 1980 3050 0 0 {name=l325 lab=mux1_1}
C {lab_pin.sym} 1980 3020 0 0 {name=l326 lab=vdd}
T {fine1 high} 1920 3070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2240 3020 0 0 {name=Nmux2_a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2260 2990 0 0 {name=l327 lab=mux1_0}
C {lab_pin.sym} 2220 3020 0 0 {name=l328 lab=fine2_b}
C {lab_pin.sym} 2260 3050 0 0 {name=l329 lab=mux_out}
C {lab_pin.sym} 2260 3020 0 0 {name=l330 lab=vss}
T {fine2 low} 2200 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2520 3020 0 0 {name=Nmux2_a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2540 2990 0 0 {name=l331 lab=mux1_0}
C {lab_pin.sym} 2500 3020 0 0 {name=l332 lab=fine2}
C {lab_pin.sym} 2540 3050 0 0 {name=l333 lab=mux_out}
C {lab_pin.sym} 2540 3020 0 0 {name=l334 lab=vdd}
T {fine2 low} 2480 3070 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2800 3020 0 0 {name=Nmux2_b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2820 2990 0 0 {name=l335 lab=mux1_1}
C {lab_pin.sym} 2780 3020 0 0 {name=l336 lab=fine2}
C {lab_pin.sym} 2820 3050 0 0 {name=l337 lab=mux_out}
C {lab_pin.sym} 2820 3020 0 0 {name=l338 lab=vss}
T {fine2 high} 2760 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3080 3020 0 0 {name=Nmux2_b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3100 2990 0 0 {name=l339 lab=mux1_1}
C {lab_pin.sym} 3060 3020 0 0 {name=l340 lab=fine2_b}
C {lab_pin.sym} 3100 3050 0 0 {name=l341 lab=mux_out}
C {lab_pin.sym} 3100 3020 0 0 {name=l342 lab=vdd}
T {fine2 high} 3040 3070 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 3260 0 0 {name=Ngate_pre_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 3230 0 0 {name=l343 lab=gate_b}
C {lab_pin.sym} -20 3260 0 0 {name=l344 lab=mux_out}
C {lab_pin.sym} 20 3290 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 20 3260 0 0 {name=l346 lab=vdd}
T {light load on mux} -40 3310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 3260 0 0 {name=Ngate_pre_n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 300 3230 0 0 {name=l347 lab=gate_b}
C {lab_pin.sym} 260 3260 0 0 {name=l348 lab=mux_out}
C {lab_pin.sym} 300 3290 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 300 3260 0 0 {name=l350 lab=vss}
T {light load on mux} 240 3310 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 3260 0 0 {name=Ngate_drv_p model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 580 3230 0 0 {name=l351 lab=gate}
C {lab_pin.sym} 540 3260 0 0 {name=l352 lab=gate_b}
C {lab_pin.sym} 580 3290 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 580 3260 0 0 {name=l354 lab=vdd}
T {drives 92 fF gate wire} 520 3310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 3260 0 0 {name=Ngate_drv_n model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 860 3230 0 0 {name=l355 lab=gate}
C {lab_pin.sym} 820 3260 0 0 {name=l356 lab=gate_b}
C {lab_pin.sym} 860 3290 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 860 3260 0 0 {name=l358 lab=vss}
T {drives 92 fF gate wire} 800 3310 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 3500 0 0 {name=Ndiv1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3470 0 0 {name=l359 lab=div_x1}
C {lab_pin.sym} -20 3500 0 0 {name=l360 lab=div_q}
C {lab_pin.sym} 20 3530 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 20 3500 0 0 {name=l362 lab=vdd}
T {minimum, 2 GHz} -40 3550 0 0 0.2 0.2 {}
C {devices/pfet.sym} 280 3500 0 0 {name=Ndiv2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 3470 0 0 {name=l363 lab=div_a}
C {lab_pin.sym} 260 3500 0 0 {name=l364 lab=sl_delayed}
C {lab_pin.sym} 300 3530 0 0 {name=l365 lab=div_x1}
C {lab_pin.sym} 300 3500 0 0 {name=l366 lab=vdd}
T {minimum, 2 GHz} 240 3550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 3500 0 0 {name=Ndiv3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 3470 0 0 {name=l367 lab=div_a}
C {lab_pin.sym} 540 3500 0 0 {name=l368 lab=div_q}
C {lab_pin.sym} 580 3530 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 580 3500 0 0 {name=l370 lab=vss}
T {minimum, 2 GHz} 520 3550 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 3500 0 0 {name=Ndiv4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 3470 0 0 {name=l371 lab=div_b}
C {lab_pin.sym} 820 3500 0 0 {name=l372 lab=sl_delayed}
C {lab_pin.sym} 860 3530 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 860 3500 0 0 {name=l374 lab=vdd}
T {minimum, 2 GHz} 800 3550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 3500 0 0 {name=Ndiv5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 3470 0 0 {name=l375 lab=div_b}
C {lab_pin.sym} 1100 3500 0 0 {name=l376 lab=div_a}
C {lab_pin.sym} 1140 3530 0 0 {name=l377 lab=div_x2}
C {lab_pin.sym} 1140 3500 0 0 {name=l378 lab=vss}
T {minimum, 2 GHz} 1080 3550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 3500 0 0 {name=Ndiv6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 3470 0 0 {name=l379 lab=div_x2}
C {lab_pin.sym} 1380 3500 0 0 {name=l380 lab=sl_delayed}
C {lab_pin.sym} 1420 3530 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1420 3500 0 0 {name=l382 lab=vss}
T {minimum, 2 GHz} 1360 3550 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 3500 0 0 {name=Ndiv7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 3470 0 0 {name=l383 lab=div_q}
C {lab_pin.sym} 1660 3500 0 0 {name=l384 lab=div_b}
C {lab_pin.sym} 1700 3530 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1700 3500 0 0 {name=l386 lab=vdd}
T {minimum, 2 GHz} 1640 3550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 3500 0 0 {name=Ndiv8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 3470 0 0 {name=l387 lab=div_q}
C {lab_pin.sym} 1940 3500 0 0 {name=l388 lab=sl_delayed}
C {lab_pin.sym} 1980 3530 0 0 {name=l389 lab=div_x3}
C {lab_pin.sym} 1980 3500 0 0 {name=l390 lab=vss}
T {minimum, 2 GHz} 1920 3550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 3740 0 0 {name=Ndiv9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3710 0 0 {name=l391 lab=div_x3}
C {lab_pin.sym} -20 3740 0 0 {name=l392 lab=div_b}
C {lab_pin.sym} 20 3770 0 0 {name=l393 lab=div_x4}
C {lab_pin.sym} 20 3740 0 0 {name=l394 lab=vss}
T {minimum, 2 GHz} -40 3790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 3740 0 0 {name=Ndiv_hold model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 3710 0 0 {name=l395 lab=div_x4}
C {lab_pin.sym} 260 3740 0 0 {name=l396 lab=gate}
C {lab_pin.sym} 300 3770 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 300 3740 0 0 {name=l398 lab=vss}
T {opens pull-down in reset} 240 3790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 3740 0 0 {name=Ndiv_reset model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 3710 0 0 {name=l399 lab=div_q}
C {lab_pin.sym} 540 3740 0 0 {name=l400 lab=gate}
C {lab_pin.sym} 580 3770 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 580 3740 0 0 {name=l402 lab=vdd}
T {holds div_q high} 520 3790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 3740 0 0 {name=Nrclk_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 860 3710 0 0 {name=l403 lab=rclk}
C {lab_pin.sym} 820 3740 0 0 {name=l404 lab=div_q}
C {lab_pin.sym} 860 3770 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 860 3740 0 0 {name=l406 lab=vdd}
T {drives 5 fF FIFO clock} 800 3790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 3740 0 0 {name=Nrclk_n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1140 3710 0 0 {name=l407 lab=rclk}
C {lab_pin.sym} 1100 3740 0 0 {name=l408 lab=div_q}
C {lab_pin.sym} 1140 3770 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 1140 3740 0 0 {name=l410 lab=vss}
T {drives 5 fF FIFO clock} 1080 3790 0 0 0.2 0.2 {}
C {capa.sym} 0 3980 0 0 {name=Cw_sl_buf1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 3950 0 0 {name=l411 lab=sl_buf1}
C {lab_pin.sym} 0 4010 0 0 {name=l412 lab=vss}
T {wire estimate} -40 4030 0 0 0.2 0.2 {}
C {capa.sym} 280 3980 0 0 {name=Cw_sl_buf2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 3950 0 0 {name=l413 lab=sl_buf2}
C {lab_pin.sym} 280 4010 0 0 {name=l414 lab=vss}
T {wire estimate} 240 4030 0 0 0.2 0.2 {}
C {capa.sym} 560 3980 0 0 {name=Cw_sl_buf3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 3950 0 0 {name=l415 lab=sl_buf3}
C {lab_pin.sym} 560 4010 0 0 {name=l416 lab=vss}
T {wire estimate} 520 4030 0 0 0.2 0.2 {}
C {capa.sym} 840 3980 0 0 {name=Cw_sl_delayed value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 3950 0 0 {name=l417 lab=sl_delayed}
C {lab_pin.sym} 840 4010 0 0 {name=l418 lab=vss}
T {wire estimate} 800 4030 0 0 0.2 0.2 {}
C {capa.sym} 1120 3980 0 0 {name=Cw_slb_buf1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 3950 0 0 {name=l419 lab=slb_buf1}
C {lab_pin.sym} 1120 4010 0 0 {name=l420 lab=vss}
T {wire estimate} 1080 4030 0 0 0.2 0.2 {}
C {capa.sym} 1400 3980 0 0 {name=Cw_slb_buf2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 3950 0 0 {name=l421 lab=slb_buf2}
C {lab_pin.sym} 1400 4010 0 0 {name=l422 lab=vss}
T {wire estimate} 1360 4030 0 0 0.2 0.2 {}
C {capa.sym} 1680 3980 0 0 {name=Cw_slb_buf3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 3950 0 0 {name=l423 lab=slb_buf3}
C {lab_pin.sym} 1680 4010 0 0 {name=l424 lab=vss}
T {wire estimate} 1640 4030 0 0 0.2 0.2 {}
C {capa.sym} 1960 3980 0 0 {name=Cw_slb_delayed value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 3950 0 0 {name=l425 lab=slb_delayed}
C {lab_pin.sym} 1960 4010 0 0 {name=l426 lab=vss}
T {wire estimate} 1920 4030 0 0 0.2 0.2 {}
C {capa.sym} 0 4220 0 0 {name=Cw_line0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 4190 0 0 {name=l427 lab=line0}
C {lab_pin.sym} 0 4250 0 0 {name=l428 lab=vss}
T {wire estimate} -40 4270 0 0 0.2 0.2 {}
C {capa.sym} 280 4220 0 0 {name=Cw_tap0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 4190 0 0 {name=l429 lab=tap0}
C {lab_pin.sym} 280 4250 0 0 {name=l430 lab=vss}
T {wire estimate} 240 4270 0 0 0.2 0.2 {}
C {capa.sym} 560 4220 0 0 {name=Cw_tap1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 4190 0 0 {name=l431 lab=tap1}
C {lab_pin.sym} 560 4250 0 0 {name=l432 lab=vss}
T {wire estimate} 520 4270 0 0 0.2 0.2 {}
C {capa.sym} 840 4220 0 0 {name=Cw_tap2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 4190 0 0 {name=l433 lab=tap2}
C {lab_pin.sym} 840 4250 0 0 {name=l434 lab=vss}
T {wire estimate} 800 4270 0 0 0.2 0.2 {}
C {capa.sym} 1120 4220 0 0 {name=Cw_tap3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 4190 0 0 {name=l435 lab=tap3}
C {lab_pin.sym} 1120 4250 0 0 {name=l436 lab=vss}
T {wire estimate} 1080 4270 0 0 0.2 0.2 {}
C {capa.sym} 1400 4220 0 0 {name=Cw_tap4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 4190 0 0 {name=l437 lab=tap4}
C {lab_pin.sym} 1400 4250 0 0 {name=l438 lab=vss}
T {wire estimate} 1360 4270 0 0 0.2 0.2 {}
C {capa.sym} 1680 4220 0 0 {name=Cw_tap5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 4190 0 0 {name=l439 lab=tap5}
C {lab_pin.sym} 1680 4250 0 0 {name=l440 lab=vss}
T {wire estimate} 1640 4270 0 0 0.2 0.2 {}
C {capa.sym} 1960 4220 0 0 {name=Cw_tap6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 4190 0 0 {name=l441 lab=tap6}
C {lab_pin.sym} 1960 4250 0 0 {name=l442 lab=vss}
T {wire estimate} 1920 4270 0 0 0.2 0.2 {}
C {capa.sym} 0 4460 0 0 {name=Cw_tap7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 4430 0 0 {name=l443 lab=tap7}
C {lab_pin.sym} 0 4490 0 0 {name=l444 lab=vss}
T {wire estimate} -40 4510 0 0 0.2 0.2 {}
C {capa.sym} 280 4460 0 0 {name=Cw_slow1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 4430 0 0 {name=l445 lab=slow1}
C {lab_pin.sym} 280 4490 0 0 {name=l446 lab=vss}
T {wire estimate} 240 4510 0 0 0.2 0.2 {}
C {capa.sym} 560 4460 0 0 {name=Cw_slow2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 4430 0 0 {name=l447 lab=slow2}
C {lab_pin.sym} 560 4490 0 0 {name=l448 lab=vss}
T {wire estimate} 520 4510 0 0 0.2 0.2 {}
C {capa.sym} 840 4460 0 0 {name=Cw_slow3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 4430 0 0 {name=l449 lab=slow3}
C {lab_pin.sym} 840 4490 0 0 {name=l450 lab=vss}
T {wire estimate} 800 4510 0 0 0.2 0.2 {}
C {capa.sym} 1120 4460 0 0 {name=Cw_slow4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 4430 0 0 {name=l451 lab=slow4}
C {lab_pin.sym} 1120 4490 0 0 {name=l452 lab=vss}
T {wire estimate} 1080 4510 0 0 0.2 0.2 {}
C {capa.sym} 1400 4460 0 0 {name=Cw_slow5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 4430 0 0 {name=l453 lab=slow5}
C {lab_pin.sym} 1400 4490 0 0 {name=l454 lab=vss}
T {wire estimate} 1360 4510 0 0 0.2 0.2 {}
C {capa.sym} 1680 4460 0 0 {name=Cw_slow6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 4430 0 0 {name=l455 lab=slow6}
C {lab_pin.sym} 1680 4490 0 0 {name=l456 lab=vss}
T {wire estimate} 1640 4510 0 0 0.2 0.2 {}
C {capa.sym} 1960 4460 0 0 {name=Cw_slow7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 4430 0 0 {name=l457 lab=slow7}
C {lab_pin.sym} 1960 4490 0 0 {name=l458 lab=vss}
T {wire estimate} 1920 4510 0 0 0.2 0.2 {}
C {capa.sym} 0 4700 0 0 {name=Cw_fine0_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 4670 0 0 {name=l459 lab=fine0_b}
C {lab_pin.sym} 0 4730 0 0 {name=l460 lab=vss}
T {wire estimate} -40 4750 0 0 0.2 0.2 {}
C {capa.sym} 280 4700 0 0 {name=Cw_fine1_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 4670 0 0 {name=l461 lab=fine1_b}
C {lab_pin.sym} 280 4730 0 0 {name=l462 lab=vss}
T {wire estimate} 240 4750 0 0 0.2 0.2 {}
C {capa.sym} 560 4700 0 0 {name=Cw_fine2_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 4670 0 0 {name=l463 lab=fine2_b}
C {lab_pin.sym} 560 4730 0 0 {name=l464 lab=vss}
T {wire estimate} 520 4750 0 0 0.2 0.2 {}
C {capa.sym} 840 4700 0 0 {name=Cw_mux0_0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 4670 0 0 {name=l465 lab=mux0_0}
C {lab_pin.sym} 840 4730 0 0 {name=l466 lab=vss}
T {wire estimate} 800 4750 0 0 0.2 0.2 {}
C {capa.sym} 1120 4700 0 0 {name=Cw_mux0_1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 4670 0 0 {name=l467 lab=mux0_1}
C {lab_pin.sym} 1120 4730 0 0 {name=l468 lab=vss}
T {wire estimate} 1080 4750 0 0 0.2 0.2 {}
C {capa.sym} 1400 4700 0 0 {name=Cw_mux0_2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 4670 0 0 {name=l469 lab=mux0_2}
C {lab_pin.sym} 1400 4730 0 0 {name=l470 lab=vss}
T {wire estimate} 1360 4750 0 0 0.2 0.2 {}
C {capa.sym} 1680 4700 0 0 {name=Cw_mux0_3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 4670 0 0 {name=l471 lab=mux0_3}
C {lab_pin.sym} 1680 4730 0 0 {name=l472 lab=vss}
T {wire estimate} 1640 4750 0 0 0.2 0.2 {}
C {capa.sym} 1960 4700 0 0 {name=Cw_mux1_0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 4670 0 0 {name=l473 lab=mux1_0}
C {lab_pin.sym} 1960 4730 0 0 {name=l474 lab=vss}
T {wire estimate} 1920 4750 0 0 0.2 0.2 {}
C {capa.sym} 0 4940 0 0 {name=Cw_mux1_1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 4910 0 0 {name=l475 lab=mux1_1}
C {lab_pin.sym} 0 4970 0 0 {name=l476 lab=vss}
T {wire estimate} -40 4990 0 0 0.2 0.2 {}
C {capa.sym} 280 4940 0 0 {name=Cw_mux_out value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 4910 0 0 {name=l477 lab=mux_out}
C {lab_pin.sym} 280 4970 0 0 {name=l478 lab=vss}
T {wire estimate} 240 4990 0 0 0.2 0.2 {}
C {capa.sym} 560 4940 0 0 {name=Cw_gate_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 4910 0 0 {name=l479 lab=gate_b}
C {lab_pin.sym} 560 4970 0 0 {name=l480 lab=vss}
T {wire estimate} 520 4990 0 0 0.2 0.2 {}
C {capa.sym} 840 4940 0 0 {name=Cw_gate value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 4910 0 0 {name=l481 lab=gate}
C {lab_pin.sym} 840 4970 0 0 {name=l482 lab=vss}
T {wire estimate} 800 4990 0 0 0.2 0.2 {}
C {capa.sym} 1120 4940 0 0 {name=Cw_div_x1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 4910 0 0 {name=l483 lab=div_x1}
C {lab_pin.sym} 1120 4970 0 0 {name=l484 lab=vss}
T {wire estimate} 1080 4990 0 0 0.2 0.2 {}
C {capa.sym} 1400 4940 0 0 {name=Cw_div_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 4910 0 0 {name=l485 lab=div_a}
C {lab_pin.sym} 1400 4970 0 0 {name=l486 lab=vss}
T {wire estimate} 1360 4990 0 0 0.2 0.2 {}
C {capa.sym} 1680 4940 0 0 {name=Cw_div_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 4910 0 0 {name=l487 lab=div_b}
C {lab_pin.sym} 1680 4970 0 0 {name=l488 lab=vss}
T {wire estimate} 1640 4990 0 0 0.2 0.2 {}
C {capa.sym} 1960 4940 0 0 {name=Cw_div_x2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 4910 0 0 {name=l489 lab=div_x2}
C {lab_pin.sym} 1960 4970 0 0 {name=l490 lab=vss}
T {wire estimate} 1920 4990 0 0 0.2 0.2 {}
C {capa.sym} 0 5180 0 0 {name=Cw_div_q value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 5150 0 0 {name=l491 lab=div_q}
C {lab_pin.sym} 0 5210 0 0 {name=l492 lab=vss}
T {wire estimate} -40 5230 0 0 0.2 0.2 {}
C {capa.sym} 280 5180 0 0 {name=Cw_div_x3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 5150 0 0 {name=l493 lab=div_x3}
C {lab_pin.sym} 280 5210 0 0 {name=l494 lab=vss}
T {wire estimate} 240 5230 0 0 0.2 0.2 {}
C {capa.sym} 560 5180 0 0 {name=Cw_div_x4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 5150 0 0 {name=l495 lab=div_x4}
C {lab_pin.sym} 560 5210 0 0 {name=l496 lab=vss}
T {wire estimate} 520 5230 0 0 0.2 0.2 {}
C {capa.sym} 840 5180 0 0 {name=Cw_rclk value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 5150 0 0 {name=l497 lab=rclk}
C {lab_pin.sym} 840 5210 0 0 {name=l498 lab=vss}
T {wire estimate} 800 5230 0 0 0.2 0.2 {}
