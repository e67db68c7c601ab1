v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=pin}
C {ipin.sym} -900 -640 0 0 {name=p2 lab=strobe}
C {ipin.sym} -900 -580 0 0 {name=p3 lab=gate}
C {opin.sym} -900 -520 0 0 {name=p4 lab=out}
C {iopin.sym} -900 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vss}
T {Trip point near -40 mV of pin less strobe: each extra strobe unit moves it about +5 mV, each extra pin unit about -4 mV} -700 -1190 0 0 0.2 0.2 {}
T {Pin-side loads are gate-grounded resistors, so their mismatch barely reaches the trip point} -700 -1160 0 0 0.2 0.2 {}
T {The trip point follows temperature: about -0.25 mV/K, so -59 mV at 105 C} -700 -1130 0 0 0.2 0.2 {}
C {res.sym} -700 -950 0 0 {name=Rlp value="\{10k*res_scale\}"}
C {lab_pin.sym} -700 -980 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} -700 -920 0 0 {name=l2 lab=strobe_filtered}
T {70 ps with gates} -740 -910 0 0 0.15 0.15 {}
C {capa.sym} -580 -950 0 0 {name=Clp value="\{6.5f*cap_scale\}"}
C {lab_pin.sym} -580 -980 0 0 {name=l3 lab=strobe_filtered}
C {lab_pin.sym} -580 -920 0 0 {name=l4 lab=vss}
T {70 ps with gates} -620 -910 0 0 0.15 0.15 {}
C {capa.sym} -440 -950 0 0 {name=Cw_strobe_filtered value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -440 -980 0 0 {name=l5 lab=strobe_filtered}
C {lab_pin.sym} -440 -920 0 0 {name=l6 lab=vss}
C {capa.sym} -320 -950 0 0 {name=Cw_tail value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -320 -980 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -320 -920 0 0 {name=l8 lab=vss}
C {capa.sym} -200 -950 0 0 {name=Cw_amp value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -200 -980 0 0 {name=l9 lab=amp}
C {lab_pin.sym} -200 -920 0 0 {name=l10 lab=vss}
C {capa.sym} -80 -950 0 0 {name=Cw_amp_strobe value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -80 -980 0 0 {name=l11 lab=amp_strobe}
C {lab_pin.sym} -80 -920 0 0 {name=l12 lab=vss}
C {capa.sym} 40 -950 0 0 {name=Cw_load1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 40 -980 0 0 {name=l13 lab=load1}
C {lab_pin.sym} 40 -920 0 0 {name=l14 lab=vss}
C {capa.sym} 160 -950 0 0 {name=Cw_load2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 160 -980 0 0 {name=l15 lab=load2}
C {lab_pin.sym} 160 -920 0 0 {name=l16 lab=vss}
C {capa.sym} 280 -950 0 0 {name=Cw_nand value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 -980 0 0 {name=l17 lab=nand}
C {lab_pin.sym} 280 -920 0 0 {name=l18 lab=vss}
C {capa.sym} 400 -950 0 0 {name=Cw_nand_stack1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 400 -980 0 0 {name=l19 lab=nand_stack1}
C {lab_pin.sym} 400 -920 0 0 {name=l20 lab=vss}
C {capa.sym} 520 -950 0 0 {name=Cw_nand_stack2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 520 -980 0 0 {name=l21 lab=nand_stack2}
C {lab_pin.sym} 520 -920 0 0 {name=l22 lab=vss}
C {capa.sym} 640 -950 0 0 {name=Cw_delay1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 640 -980 0 0 {name=l23 lab=delay1}
C {lab_pin.sym} 640 -920 0 0 {name=l24 lab=vss}
C {capa.sym} 760 -950 0 0 {name=Cw_delay2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 760 -980 0 0 {name=l25 lab=delay2}
C {lab_pin.sym} 760 -920 0 0 {name=l26 lab=vss}
C {capa.sym} 880 -950 0 0 {name=Cw_delay3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 880 -980 0 0 {name=l27 lab=delay3}
C {lab_pin.sym} 880 -920 0 0 {name=l28 lab=vss}
C {capa.sym} 1000 -950 0 0 {name=Cw_out value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1000 -980 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1000 -920 0 0 {name=l30 lab=vss}
C {devices/pfet.sym} -700 -700 0 0 {name=Nload_pin0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -730 0 0 {name=l31 lab=load1}
C {lab_pin.sym} -720 -700 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -680 -670 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -680 -700 0 0 {name=l34 lab=vdd}
T {1 fin: series load unit} -740 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 -700 0 0 {name=Nload_pin1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -730 0 0 {name=l35 lab=load2}
C {lab_pin.sym} -520 -700 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -480 -670 0 0 {name=l37 lab=load1}
C {lab_pin.sym} -480 -700 0 0 {name=l38 lab=vdd}
T {1 fin: 3 in parallel} -540 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 -700 0 0 {name=Nload_pin2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -730 0 0 {name=l39 lab=load2}
C {lab_pin.sym} -320 -700 0 0 {name=l40 lab=vss}
C {lab_pin.sym} -280 -670 0 0 {name=l41 lab=load1}
C {lab_pin.sym} -280 -700 0 0 {name=l42 lab=vdd}
T {1 fin: 3 in parallel} -340 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 -700 0 0 {name=Nload_pin3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -730 0 0 {name=l43 lab=load2}
C {lab_pin.sym} -120 -700 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -80 -670 0 0 {name=l45 lab=load1}
C {lab_pin.sym} -80 -700 0 0 {name=l46 lab=vdd}
T {1 fin: 3 in parallel} -140 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 -700 0 0 {name=Nload_pin4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -730 0 0 {name=l47 lab=amp}
C {lab_pin.sym} 80 -700 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 120 -670 0 0 {name=l49 lab=load2}
C {lab_pin.sym} 120 -700 0 0 {name=l50 lab=vdd}
T {1 fin: 4 in parallel} 60 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 -700 0 0 {name=Nload_pin5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 -730 0 0 {name=l51 lab=amp}
C {lab_pin.sym} 280 -700 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 320 -670 0 0 {name=l53 lab=load2}
C {lab_pin.sym} 320 -700 0 0 {name=l54 lab=vdd}
T {1 fin: 4 in parallel} 260 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 -700 0 0 {name=Nload_pin6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 -730 0 0 {name=l55 lab=amp}
C {lab_pin.sym} 480 -700 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 520 -670 0 0 {name=l57 lab=load2}
C {lab_pin.sym} 520 -700 0 0 {name=l58 lab=vdd}
T {1 fin: 4 in parallel} 460 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 -700 0 0 {name=Nload_pin7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 -730 0 0 {name=l59 lab=amp}
C {lab_pin.sym} 680 -700 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 720 -670 0 0 {name=l61 lab=load2}
C {lab_pin.sym} 720 -700 0 0 {name=l62 lab=vdd}
T {1 fin: 4 in parallel} 660 -660 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 -400 0 0 {name=Nload_strobe0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -430 0 0 {name=l63 lab=amp_strobe}
C {lab_pin.sym} -720 -400 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -680 -370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -680 -400 0 0 {name=l66 lab=vdd}
T {1 fin: low-swing unit} -740 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 -400 0 0 {name=Nload_strobe1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -430 0 0 {name=l67 lab=amp_strobe}
C {lab_pin.sym} -520 -400 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -480 -370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -480 -400 0 0 {name=l70 lab=vdd}
T {1 fin: low-swing unit} -540 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 -400 0 0 {name=Nload_strobe2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -430 0 0 {name=l71 lab=amp_strobe}
C {lab_pin.sym} -320 -400 0 0 {name=l72 lab=vss}
C {lab_pin.sym} -280 -370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -280 -400 0 0 {name=l74 lab=vdd}
T {1 fin: low-swing unit} -340 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 -400 0 0 {name=Nload_strobe3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -430 0 0 {name=l75 lab=amp_strobe}
C {lab_pin.sym} -120 -400 0 0 {name=l76 lab=vss}
C {lab_pin.sym} -80 -370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -80 -400 0 0 {name=l78 lab=vdd}
T {1 fin: low-swing unit} -140 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 -400 0 0 {name=Nload_strobe4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -430 0 0 {name=l79 lab=amp_strobe}
C {lab_pin.sym} 80 -400 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 120 -370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 120 -400 0 0 {name=l82 lab=vdd}
T {1 fin: low-swing unit} 60 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 -400 0 0 {name=Nload_strobe5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 -430 0 0 {name=l83 lab=amp_strobe}
C {lab_pin.sym} 280 -400 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 320 -370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 320 -400 0 0 {name=l86 lab=vdd}
T {1 fin: low-swing unit} 260 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 -400 0 0 {name=Nload_strobe6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 -430 0 0 {name=l87 lab=amp_strobe}
C {lab_pin.sym} 480 -400 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 520 -370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 520 -400 0 0 {name=l90 lab=vdd}
T {1 fin: low-swing unit} 460 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 -400 0 0 {name=Nload_strobe7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 -430 0 0 {name=l91 lab=amp_strobe}
C {lab_pin.sym} 680 -400 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 720 -370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 720 -400 0 0 {name=l94 lab=vdd}
T {1 fin: low-swing unit} 660 -360 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 -100 0 0 {name=Nin_pin0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -130 0 0 {name=l95 lab=amp}
C {lab_pin.sym} -720 -100 0 0 {name=l96 lab=pin}
C {lab_pin.sym} -680 -70 0 0 {name=l97 lab=tail}
C {lab_pin.sym} -680 -100 0 0 {name=l98 lab=vss}
T {1 fin: pin unit} -740 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 -100 0 0 {name=Nin_pin1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -130 0 0 {name=l99 lab=amp}
C {lab_pin.sym} -520 -100 0 0 {name=l100 lab=pin}
C {lab_pin.sym} -480 -70 0 0 {name=l101 lab=tail}
C {lab_pin.sym} -480 -100 0 0 {name=l102 lab=vss}
T {1 fin: pin unit} -540 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 -100 0 0 {name=Nin_pin2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -130 0 0 {name=l103 lab=amp}
C {lab_pin.sym} -320 -100 0 0 {name=l104 lab=pin}
C {lab_pin.sym} -280 -70 0 0 {name=l105 lab=tail}
C {lab_pin.sym} -280 -100 0 0 {name=l106 lab=vss}
T {1 fin: pin unit} -340 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -100 0 0 {name=Nin_pin3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -130 0 0 {name=l107 lab=amp}
C {lab_pin.sym} -120 -100 0 0 {name=l108 lab=pin}
C {lab_pin.sym} -80 -70 0 0 {name=l109 lab=tail}
C {lab_pin.sym} -80 -100 0 0 {name=l110 lab=vss}
T {1 fin: pin unit} -140 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 -100 0 0 {name=Nin_pin4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -130 0 0 {name=l111 lab=amp}
C {lab_pin.sym} 80 -100 0 0 {name=l112 lab=pin}
C {lab_pin.sym} 120 -70 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 120 -100 0 0 {name=l114 lab=vss}
T {1 fin: pin unit} 60 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -100 0 0 {name=Nin_pin5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 -130 0 0 {name=l115 lab=amp}
C {lab_pin.sym} 280 -100 0 0 {name=l116 lab=pin}
C {lab_pin.sym} 320 -70 0 0 {name=l117 lab=tail}
C {lab_pin.sym} 320 -100 0 0 {name=l118 lab=vss}
T {1 fin: pin unit} 260 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 -100 0 0 {name=Nin_pin6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 -130 0 0 {name=l119 lab=amp}
C {lab_pin.sym} 480 -100 0 0 {name=l120 lab=pin}
C {lab_pin.sym} 520 -70 0 0 {name=l121 lab=tail}
C {lab_pin.sym} 520 -100 0 0 {name=l122 lab=vss}
T {1 fin: pin unit} 460 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 -100 0 0 {name=Nin_pin7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 -130 0 0 {name=l123 lab=amp}
C {lab_pin.sym} 680 -100 0 0 {name=l124 lab=pin}
C {lab_pin.sym} 720 -70 0 0 {name=l125 lab=tail}
C {lab_pin.sym} 720 -100 0 0 {name=l126 lab=vss}
T {1 fin: pin unit} 660 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 -100 0 0 {name=Nin_pin8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 920 -130 0 0 {name=l127 lab=amp}
C {lab_pin.sym} 880 -100 0 0 {name=l128 lab=pin}
C {lab_pin.sym} 920 -70 0 0 {name=l129 lab=tail}
C {lab_pin.sym} 920 -100 0 0 {name=l130 lab=vss}
T {1 fin: pin unit} 860 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 -100 0 0 {name=Nin_pin9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 -130 0 0 {name=l131 lab=amp}
C {lab_pin.sym} 1080 -100 0 0 {name=l132 lab=pin}
C {lab_pin.sym} 1120 -70 0 0 {name=l133 lab=tail}
C {lab_pin.sym} 1120 -100 0 0 {name=l134 lab=vss}
T {1 fin: pin unit} 1060 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 200 0 0 {name=Nin_strobe0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 170 0 0 {name=l135 lab=amp_strobe}
C {lab_pin.sym} -720 200 0 0 {name=l136 lab=strobe_filtered}
C {lab_pin.sym} -680 230 0 0 {name=l137 lab=tail}
C {lab_pin.sym} -680 200 0 0 {name=l138 lab=vss}
T {1 fin: strobe unit} -740 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 200 0 0 {name=Nin_strobe1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 170 0 0 {name=l139 lab=amp_strobe}
C {lab_pin.sym} -520 200 0 0 {name=l140 lab=strobe_filtered}
C {lab_pin.sym} -480 230 0 0 {name=l141 lab=tail}
C {lab_pin.sym} -480 200 0 0 {name=l142 lab=vss}
T {1 fin: strobe unit} -540 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 200 0 0 {name=Nin_strobe2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 170 0 0 {name=l143 lab=amp_strobe}
C {lab_pin.sym} -320 200 0 0 {name=l144 lab=strobe_filtered}
C {lab_pin.sym} -280 230 0 0 {name=l145 lab=tail}
C {lab_pin.sym} -280 200 0 0 {name=l146 lab=vss}
T {1 fin: strobe unit} -340 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 200 0 0 {name=Nin_strobe3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 170 0 0 {name=l147 lab=amp_strobe}
C {lab_pin.sym} -120 200 0 0 {name=l148 lab=strobe_filtered}
C {lab_pin.sym} -80 230 0 0 {name=l149 lab=tail}
C {lab_pin.sym} -80 200 0 0 {name=l150 lab=vss}
T {1 fin: strobe unit} -140 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 200 0 0 {name=Nin_strobe4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 170 0 0 {name=l151 lab=amp_strobe}
C {lab_pin.sym} 80 200 0 0 {name=l152 lab=strobe_filtered}
C {lab_pin.sym} 120 230 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 120 200 0 0 {name=l154 lab=vss}
T {1 fin: strobe unit} 60 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 200 0 0 {name=Nin_strobe5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l155 lab=amp_strobe}
C {lab_pin.sym} 280 200 0 0 {name=l156 lab=strobe_filtered}
C {lab_pin.sym} 320 230 0 0 {name=l157 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l158 lab=vss}
T {1 fin: strobe unit} 260 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 200 0 0 {name=Nin_strobe6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 170 0 0 {name=l159 lab=amp_strobe}
C {lab_pin.sym} 480 200 0 0 {name=l160 lab=strobe_filtered}
C {lab_pin.sym} 520 230 0 0 {name=l161 lab=tail}
C {lab_pin.sym} 520 200 0 0 {name=l162 lab=vss}
T {1 fin: strobe unit} 460 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 200 0 0 {name=Nin_strobe7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 170 0 0 {name=l163 lab=amp_strobe}
C {lab_pin.sym} 680 200 0 0 {name=l164 lab=strobe_filtered}
C {lab_pin.sym} 720 230 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 720 200 0 0 {name=l166 lab=vss}
T {1 fin: strobe unit} 660 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 200 0 0 {name=Nin_strobe8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 920 170 0 0 {name=l167 lab=amp_strobe}
C {lab_pin.sym} 880 200 0 0 {name=l168 lab=strobe_filtered}
C {lab_pin.sym} 920 230 0 0 {name=l169 lab=tail}
C {lab_pin.sym} 920 200 0 0 {name=l170 lab=vss}
T {1 fin: strobe unit} 860 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 200 0 0 {name=Nin_strobe9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 170 0 0 {name=l171 lab=amp_strobe}
C {lab_pin.sym} 1080 200 0 0 {name=l172 lab=strobe_filtered}
C {lab_pin.sym} 1120 230 0 0 {name=l173 lab=tail}
C {lab_pin.sym} 1120 200 0 0 {name=l174 lab=vss}
T {1 fin: strobe unit} 1060 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 200 0 0 {name=Nin_strobe10 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l175 lab=amp_strobe}
C {lab_pin.sym} 1280 200 0 0 {name=l176 lab=strobe_filtered}
C {lab_pin.sym} 1320 230 0 0 {name=l177 lab=tail}
C {lab_pin.sym} 1320 200 0 0 {name=l178 lab=vss}
T {1 fin: strobe unit} 1260 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1500 200 0 0 {name=Nin_strobe11 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l179 lab=amp_strobe}
C {lab_pin.sym} 1480 200 0 0 {name=l180 lab=strobe_filtered}
C {lab_pin.sym} 1520 230 0 0 {name=l181 lab=tail}
C {lab_pin.sym} 1520 200 0 0 {name=l182 lab=vss}
T {1 fin: strobe unit} 1460 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1700 200 0 0 {name=Nin_strobe12 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1720 170 0 0 {name=l183 lab=amp_strobe}
C {lab_pin.sym} 1680 200 0 0 {name=l184 lab=strobe_filtered}
C {lab_pin.sym} 1720 230 0 0 {name=l185 lab=tail}
C {lab_pin.sym} 1720 200 0 0 {name=l186 lab=vss}
T {1 fin: strobe unit} 1660 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 200 0 0 {name=Ntail model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1920 170 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 1880 200 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1920 230 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l190 lab=vss}
T {2 fins: about 70 uA, no bias} 1860 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 500 0 0 {name=Nnand_amp model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} -680 470 0 0 {name=l191 lab=nand}
C {lab_pin.sym} -720 500 0 0 {name=l192 lab=amp}
C {lab_pin.sym} -680 530 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -680 500 0 0 {name=l194 lab=vdd}
T {6 fins: threshold 0.44 V} -740 540 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 500 0 0 {name=Nnand_gate model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 470 0 0 {name=l195 lab=nand}
C {lab_pin.sym} -520 500 0 0 {name=l196 lab=gate}
C {lab_pin.sym} -480 530 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} -480 500 0 0 {name=l198 lab=vdd}
T {1 fin: idle pull-up} -540 540 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 500 0 0 {name=Nnand_amp1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 470 0 0 {name=l199 lab=nand}
C {lab_pin.sym} -320 500 0 0 {name=l200 lab=amp}
C {lab_pin.sym} -280 530 0 0 {name=l201 lab=nand_stack2}
C {lab_pin.sym} -280 500 0 0 {name=l202 lab=vss}
T {1 fin: weak pull-down} -340 540 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 500 0 0 {name=Nnand_amp2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 470 0 0 {name=l203 lab=nand_stack2}
C {lab_pin.sym} -120 500 0 0 {name=l204 lab=amp}
C {lab_pin.sym} -80 530 0 0 {name=l205 lab=nand_stack1}
C {lab_pin.sym} -80 500 0 0 {name=l206 lab=vss}
T {1 fin: weak pull-down} -140 540 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 500 0 0 {name=Nnand_gate_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 470 0 0 {name=l207 lab=nand_stack1}
C {lab_pin.sym} 80 500 0 0 {name=l208 lab=gate}
C {lab_pin.sym} 120 530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 120 500 0 0 {name=l210 lab=vss}
T {1 fin: stack foot} 60 540 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 800 0 0 {name=Ndelay_p1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 770 0 0 {name=l211 lab=delay1}
C {lab_pin.sym} -720 800 0 0 {name=l212 lab=nand}
C {lab_pin.sym} -680 830 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} -680 800 0 0 {name=l214 lab=vdd}
T {1 fin: minimum stage} -740 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 800 0 0 {name=Ndelay_n1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 770 0 0 {name=l215 lab=delay1}
C {lab_pin.sym} -520 800 0 0 {name=l216 lab=nand}
C {lab_pin.sym} -480 830 0 0 {name=l217 lab=vss}
C {lab_pin.sym} -480 800 0 0 {name=l218 lab=vss}
T {1 fin: minimum stage} -540 840 0 0 0.15 0.15 {}
C {capa.sym} -700 1000 0 0 {name=Cdelay1 value="\{1.3f*cap_scale\}"}
C {lab_pin.sym} -700 970 0 0 {name=l219 lab=delay1}
C {lab_pin.sym} -700 1030 0 0 {name=l220 lab=vss}
T {1.3 fF: slice mid-gap at code 16} -740 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 800 0 0 {name=Ndelay_p2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 770 0 0 {name=l221 lab=delay2}
C {lab_pin.sym} -320 800 0 0 {name=l222 lab=delay1}
C {lab_pin.sym} -280 830 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} -280 800 0 0 {name=l224 lab=vdd}
T {1 fin: minimum stage} -340 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 800 0 0 {name=Ndelay_n2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 770 0 0 {name=l225 lab=delay2}
C {lab_pin.sym} -120 800 0 0 {name=l226 lab=delay1}
C {lab_pin.sym} -80 830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} -80 800 0 0 {name=l228 lab=vss}
T {1 fin: minimum stage} -140 840 0 0 0.15 0.15 {}
C {capa.sym} -300 1000 0 0 {name=Cdelay2 value="\{1.3f*cap_scale\}"}
C {lab_pin.sym} -300 970 0 0 {name=l229 lab=delay2}
C {lab_pin.sym} -300 1030 0 0 {name=l230 lab=vss}
T {1.3 fF: slice mid-gap at code 16} -340 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 800 0 0 {name=Ndelay_p3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 770 0 0 {name=l231 lab=delay3}
C {lab_pin.sym} 80 800 0 0 {name=l232 lab=delay2}
C {lab_pin.sym} 120 830 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l234 lab=vdd}
T {1 fin: minimum stage} 60 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 800 0 0 {name=Ndelay_n3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 770 0 0 {name=l235 lab=delay3}
C {lab_pin.sym} 280 800 0 0 {name=l236 lab=delay2}
C {lab_pin.sym} 320 830 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l238 lab=vss}
T {1 fin: minimum stage} 260 840 0 0 0.15 0.15 {}
C {capa.sym} 100 1000 0 0 {name=Cdelay3 value="\{1.3f*cap_scale\}"}
C {lab_pin.sym} 100 970 0 0 {name=l239 lab=delay3}
C {lab_pin.sym} 100 1030 0 0 {name=l240 lab=vss}
T {1.3 fF: slice mid-gap at code 16} 60 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 800 0 0 {name=Ndelay_p4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 770 0 0 {name=l241 lab=out}
C {lab_pin.sym} 480 800 0 0 {name=l242 lab=delay3}
C {lab_pin.sym} 520 830 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l244 lab=vdd}
T {1 fin: minimum stage} 460 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 800 0 0 {name=Ndelay_n4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 770 0 0 {name=l245 lab=out}
C {lab_pin.sym} 680 800 0 0 {name=l246 lab=delay3}
C {lab_pin.sym} 720 830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l248 lab=vss}
T {1 fin: minimum stage} 660 840 0 0 0.15 0.15 {}
