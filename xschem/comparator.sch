v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code 16 of trip_bias puts the trip point near -40 mV of pin less strobe} -700 -1200 0 0 0.2 0.2 {}
T {The trip units sink a current mirrored from trip_bias through Rpin, which raises the trip point by 5 mV per uA} -700 -1170 0 0 0.2 0.2 {}
T {With no trip current the trip point is near -93 mV at 25 C: each extra strobe unit moves it about +8 mV} -700 -1140 0 0 0.2 0.2 {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=pin}
C {ipin.sym} -900 -640 0 0 {name=p2 lab=strobe}
C {ipin.sym} -900 -580 0 0 {name=p3 lab=gate}
C {ipin.sym} -900 -520 0 0 {name=p4 lab=vtrip}
C {opin.sym} -900 -460 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -340 0 0 {name=p7 lab=vss}
C {res.sym} -700 -950 0 0 {name=Rlp value="\{10k*res_scale\}"}
C {lab_pin.sym} -700 -980 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} -700 -920 0 0 {name=l2 lab=strobe_filtered}
T {70 ps with gates} -740 -910 0 0 0.15 0.15 {}
C {capa.sym} -700 -650 0 0 {name=Clp value="\{6.5f*cap_scale\}"}
C {lab_pin.sym} -700 -680 0 0 {name=l3 lab=strobe_filtered}
C {lab_pin.sym} -700 -620 0 0 {name=l4 lab=vss}
T {70 ps with gates} -740 -610 0 0 0.15 0.15 {}
C {capa.sym} -700 -350 0 0 {name=Cw_strobe_filtered value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 -380 0 0 {name=l5 lab=strobe_filtered}
C {lab_pin.sym} -700 -320 0 0 {name=l6 lab=vss}
C {capa.sym} -500 -350 0 0 {name=Cw_pin_gate value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 -380 0 0 {name=l7 lab=pin_gate}
C {lab_pin.sym} -500 -320 0 0 {name=l8 lab=vss}
C {capa.sym} -300 -350 0 0 {name=Cw_trip_drain value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 -380 0 0 {name=l9 lab=trip_drain}
C {lab_pin.sym} -300 -320 0 0 {name=l10 lab=vss}
C {capa.sym} -100 -350 0 0 {name=Cw_trip_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 -380 0 0 {name=l11 lab=trip_source}
C {lab_pin.sym} -100 -320 0 0 {name=l12 lab=vss}
C {capa.sym} 100 -350 0 0 {name=Cw_tail value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 -380 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 100 -320 0 0 {name=l14 lab=vss}
C {capa.sym} 300 -350 0 0 {name=Cw_amp value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 -380 0 0 {name=l15 lab=amp}
C {lab_pin.sym} 300 -320 0 0 {name=l16 lab=vss}
C {capa.sym} 500 -350 0 0 {name=Cw_amp_strobe value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 -380 0 0 {name=l17 lab=amp_strobe}
C {lab_pin.sym} 500 -320 0 0 {name=l18 lab=vss}
C {capa.sym} 700 -350 0 0 {name=Cw_load1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 -380 0 0 {name=l19 lab=load1}
C {lab_pin.sym} 700 -320 0 0 {name=l20 lab=vss}
C {capa.sym} 900 -350 0 0 {name=Cw_load2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 -380 0 0 {name=l21 lab=load2}
C {lab_pin.sym} 900 -320 0 0 {name=l22 lab=vss}
C {capa.sym} 1100 -350 0 0 {name=Cw_nand value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 -380 0 0 {name=l23 lab=nand}
C {lab_pin.sym} 1100 -320 0 0 {name=l24 lab=vss}
C {capa.sym} -700 -50 0 0 {name=Cw_nand_stack1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 -80 0 0 {name=l25 lab=nand_stack1}
C {lab_pin.sym} -700 -20 0 0 {name=l26 lab=vss}
C {capa.sym} -500 -50 0 0 {name=Cw_nand_stack2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 -80 0 0 {name=l27 lab=nand_stack2}
C {lab_pin.sym} -500 -20 0 0 {name=l28 lab=vss}
C {capa.sym} 300 -50 0 0 {name=Cw_out value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=out}
C {lab_pin.sym} 300 -20 0 0 {name=l36 lab=vss}
C {devices/pfet.sym} -700 250 0 0 {name=Nload_pin0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 220 0 0 {name=l37 lab=load1}
C {lab_pin.sym} -720 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -680 280 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -680 250 0 0 {name=l40 lab=vdd}
T {1 fin: series load unit} -740 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 250 0 0 {name=Nload_pin1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 220 0 0 {name=l41 lab=load2}
C {lab_pin.sym} -520 250 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -480 280 0 0 {name=l43 lab=load1}
C {lab_pin.sym} -480 250 0 0 {name=l44 lab=vdd}
T {1 fin: 3 in parallel} -540 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 250 0 0 {name=Nload_pin2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 220 0 0 {name=l45 lab=load2}
C {lab_pin.sym} -320 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -280 280 0 0 {name=l47 lab=load1}
C {lab_pin.sym} -280 250 0 0 {name=l48 lab=vdd}
T {1 fin: 3 in parallel} -340 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 250 0 0 {name=Nload_pin3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 220 0 0 {name=l49 lab=load2}
C {lab_pin.sym} -120 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -80 280 0 0 {name=l51 lab=load1}
C {lab_pin.sym} -80 250 0 0 {name=l52 lab=vdd}
T {1 fin: 3 in parallel} -140 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 250 0 0 {name=Nload_pin4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 220 0 0 {name=l53 lab=amp}
C {lab_pin.sym} 80 250 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 120 280 0 0 {name=l55 lab=load2}
C {lab_pin.sym} 120 250 0 0 {name=l56 lab=vdd}
T {1 fin: 4 in parallel} 60 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 250 0 0 {name=Nload_pin5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 220 0 0 {name=l57 lab=amp}
C {lab_pin.sym} 280 250 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 320 280 0 0 {name=l59 lab=load2}
C {lab_pin.sym} 320 250 0 0 {name=l60 lab=vdd}
T {1 fin: 4 in parallel} 260 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 250 0 0 {name=Nload_pin6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 220 0 0 {name=l61 lab=amp}
C {lab_pin.sym} 480 250 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 520 280 0 0 {name=l63 lab=load2}
C {lab_pin.sym} 520 250 0 0 {name=l64 lab=vdd}
T {1 fin: 4 in parallel} 460 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 250 0 0 {name=Nload_pin7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 220 0 0 {name=l65 lab=amp}
C {lab_pin.sym} 680 250 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 720 280 0 0 {name=l67 lab=load2}
C {lab_pin.sym} 720 250 0 0 {name=l68 lab=vdd}
T {1 fin: 4 in parallel} 660 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 250 0 0 {name=Nload_strobe0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 920 220 0 0 {name=l69 lab=amp_strobe}
C {lab_pin.sym} 880 250 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 920 280 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 250 0 0 {name=l72 lab=vdd}
T {1 fin: low-swing unit} 860 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 250 0 0 {name=Nload_strobe1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 220 0 0 {name=l73 lab=amp_strobe}
C {lab_pin.sym} 1080 250 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1120 280 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1120 250 0 0 {name=l76 lab=vdd}
T {1 fin: low-swing unit} 1060 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 550 0 0 {name=Nload_strobe2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 520 0 0 {name=l77 lab=amp_strobe}
C {lab_pin.sym} -720 550 0 0 {name=l78 lab=vss}
C {lab_pin.sym} -680 580 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -680 550 0 0 {name=l80 lab=vdd}
T {1 fin: low-swing unit} -740 590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 550 0 0 {name=Nload_strobe3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 520 0 0 {name=l81 lab=amp_strobe}
C {lab_pin.sym} -520 550 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -480 580 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} -480 550 0 0 {name=l84 lab=vdd}
T {1 fin: low-swing unit} -540 590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 550 0 0 {name=Nload_strobe4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 520 0 0 {name=l85 lab=amp_strobe}
C {lab_pin.sym} -320 550 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -280 580 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -280 550 0 0 {name=l88 lab=vdd}
T {1 fin: low-swing unit} -340 590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 550 0 0 {name=Nload_strobe5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 520 0 0 {name=l89 lab=amp_strobe}
C {lab_pin.sym} -120 550 0 0 {name=l90 lab=vss}
C {lab_pin.sym} -80 580 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} -80 550 0 0 {name=l92 lab=vdd}
T {1 fin: low-swing unit} -140 590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 550 0 0 {name=Nload_strobe6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 520 0 0 {name=l93 lab=amp_strobe}
C {lab_pin.sym} 80 550 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 120 580 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 120 550 0 0 {name=l96 lab=vdd}
T {1 fin: low-swing unit} 60 590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 550 0 0 {name=Nload_strobe7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 520 0 0 {name=l97 lab=amp_strobe}
C {lab_pin.sym} 280 550 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 320 580 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 320 550 0 0 {name=l100 lab=vdd}
T {1 fin: low-swing unit} 260 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 850 0 0 {name=Nin_pin0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 820 0 0 {name=l101 lab=amp}
C {lab_pin.sym} -720 850 0 0 {name=l102 lab=pin_gate}
C {lab_pin.sym} -680 880 0 0 {name=l103 lab=tail}
C {lab_pin.sym} -680 850 0 0 {name=l104 lab=vss}
T {1 fin: pin unit} -740 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 850 0 0 {name=Nin_pin1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 820 0 0 {name=l105 lab=amp}
C {lab_pin.sym} -520 850 0 0 {name=l106 lab=pin_gate}
C {lab_pin.sym} -480 880 0 0 {name=l107 lab=tail}
C {lab_pin.sym} -480 850 0 0 {name=l108 lab=vss}
T {1 fin: pin unit} -540 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 850 0 0 {name=Nin_pin2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 820 0 0 {name=l109 lab=amp}
C {lab_pin.sym} -320 850 0 0 {name=l110 lab=pin_gate}
C {lab_pin.sym} -280 880 0 0 {name=l111 lab=tail}
C {lab_pin.sym} -280 850 0 0 {name=l112 lab=vss}
T {1 fin: pin unit} -340 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 850 0 0 {name=Nin_pin3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 820 0 0 {name=l113 lab=amp}
C {lab_pin.sym} -120 850 0 0 {name=l114 lab=pin_gate}
C {lab_pin.sym} -80 880 0 0 {name=l115 lab=tail}
C {lab_pin.sym} -80 850 0 0 {name=l116 lab=vss}
T {1 fin: pin unit} -140 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 850 0 0 {name=Nin_pin4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 820 0 0 {name=l117 lab=amp}
C {lab_pin.sym} 80 850 0 0 {name=l118 lab=pin_gate}
C {lab_pin.sym} 120 880 0 0 {name=l119 lab=tail}
C {lab_pin.sym} 120 850 0 0 {name=l120 lab=vss}
T {1 fin: pin unit} 60 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 850 0 0 {name=Nin_pin5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 820 0 0 {name=l121 lab=amp}
C {lab_pin.sym} 280 850 0 0 {name=l122 lab=pin_gate}
C {lab_pin.sym} 320 880 0 0 {name=l123 lab=tail}
C {lab_pin.sym} 320 850 0 0 {name=l124 lab=vss}
T {1 fin: pin unit} 260 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 850 0 0 {name=Nin_pin6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 820 0 0 {name=l125 lab=amp}
C {lab_pin.sym} 480 850 0 0 {name=l126 lab=pin_gate}
C {lab_pin.sym} 520 880 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 520 850 0 0 {name=l128 lab=vss}
T {1 fin: pin unit} 460 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 850 0 0 {name=Nin_pin7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 820 0 0 {name=l129 lab=amp}
C {lab_pin.sym} 680 850 0 0 {name=l130 lab=pin_gate}
C {lab_pin.sym} 720 880 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 720 850 0 0 {name=l132 lab=vss}
T {1 fin: pin unit} 660 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 850 0 0 {name=Nin_pin8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 920 820 0 0 {name=l133 lab=amp}
C {lab_pin.sym} 880 850 0 0 {name=l134 lab=pin_gate}
C {lab_pin.sym} 920 880 0 0 {name=l135 lab=tail}
C {lab_pin.sym} 920 850 0 0 {name=l136 lab=vss}
T {1 fin: pin unit} 860 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 850 0 0 {name=Nin_pin9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 820 0 0 {name=l137 lab=amp}
C {lab_pin.sym} 1080 850 0 0 {name=l138 lab=pin_gate}
C {lab_pin.sym} 1120 880 0 0 {name=l139 lab=tail}
C {lab_pin.sym} 1120 850 0 0 {name=l140 lab=vss}
T {1 fin: pin unit} 1060 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 1150 0 0 {name=Nin_strobe0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1120 0 0 {name=l141 lab=amp_strobe}
C {lab_pin.sym} -720 1150 0 0 {name=l142 lab=strobe_filtered}
C {lab_pin.sym} -680 1180 0 0 {name=l143 lab=tail}
C {lab_pin.sym} -680 1150 0 0 {name=l144 lab=vss}
T {1 fin: strobe unit} -740 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 1150 0 0 {name=Nin_strobe1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 1120 0 0 {name=l145 lab=amp_strobe}
C {lab_pin.sym} -520 1150 0 0 {name=l146 lab=strobe_filtered}
C {lab_pin.sym} -480 1180 0 0 {name=l147 lab=tail}
C {lab_pin.sym} -480 1150 0 0 {name=l148 lab=vss}
T {1 fin: strobe unit} -540 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 1150 0 0 {name=Nin_strobe2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 1120 0 0 {name=l149 lab=amp_strobe}
C {lab_pin.sym} -320 1150 0 0 {name=l150 lab=strobe_filtered}
C {lab_pin.sym} -280 1180 0 0 {name=l151 lab=tail}
C {lab_pin.sym} -280 1150 0 0 {name=l152 lab=vss}
T {1 fin: strobe unit} -340 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 1150 0 0 {name=Nin_strobe3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 1120 0 0 {name=l153 lab=amp_strobe}
C {lab_pin.sym} -120 1150 0 0 {name=l154 lab=strobe_filtered}
C {lab_pin.sym} -80 1180 0 0 {name=l155 lab=tail}
C {lab_pin.sym} -80 1150 0 0 {name=l156 lab=vss}
T {1 fin: strobe unit} -140 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 1150 0 0 {name=Nin_strobe4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 1120 0 0 {name=l157 lab=amp_strobe}
C {lab_pin.sym} 80 1150 0 0 {name=l158 lab=strobe_filtered}
C {lab_pin.sym} 120 1180 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 120 1150 0 0 {name=l160 lab=vss}
T {1 fin: strobe unit} 60 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 1150 0 0 {name=Nin_strobe5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 1120 0 0 {name=l161 lab=amp_strobe}
C {lab_pin.sym} 280 1150 0 0 {name=l162 lab=strobe_filtered}
C {lab_pin.sym} 320 1180 0 0 {name=l163 lab=tail}
C {lab_pin.sym} 320 1150 0 0 {name=l164 lab=vss}
T {1 fin: strobe unit} 260 1190 0 0 0.15 0.15 {}
C {res.sym} -700 1450 0 0 {name=Rpin value="\{5k*res_scale\}"}
C {lab_pin.sym} -700 1420 0 0 {name=l165 lab=pin}
C {lab_pin.sym} -700 1480 0 0 {name=l166 lab=pin_gate}
T {trip shift per uA of sink} -740 1490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 1750 0 0 {name=Ncascode0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1720 0 0 {name=l167 lab=pin_gate}
C {lab_pin.sym} -720 1750 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} -680 1780 0 0 {name=l169 lab=trip_drain}
C {lab_pin.sym} -680 1750 0 0 {name=l170 lab=vss}
T {1 fin: keeps pin swing off vtrip} -740 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 1750 0 0 {name=Ncascode1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 1720 0 0 {name=l171 lab=pin_gate}
C {lab_pin.sym} -520 1750 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} -480 1780 0 0 {name=l173 lab=trip_drain}
C {lab_pin.sym} -480 1750 0 0 {name=l174 lab=vss}
T {1 fin: keeps pin swing off vtrip} -540 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 1750 0 0 {name=Ncascode2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 1720 0 0 {name=l175 lab=pin_gate}
C {lab_pin.sym} -320 1750 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} -280 1780 0 0 {name=l177 lab=trip_drain}
C {lab_pin.sym} -280 1750 0 0 {name=l178 lab=vss}
T {1 fin: keeps pin swing off vtrip} -340 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 1750 0 0 {name=Ncascode3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 1720 0 0 {name=l179 lab=pin_gate}
C {lab_pin.sym} -120 1750 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} -80 1780 0 0 {name=l181 lab=trip_drain}
C {lab_pin.sym} -80 1750 0 0 {name=l182 lab=vss}
T {1 fin: keeps pin swing off vtrip} -140 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 1750 0 0 {name=Ncascode4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 1720 0 0 {name=l183 lab=pin_gate}
C {lab_pin.sym} 80 1750 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 120 1780 0 0 {name=l185 lab=trip_drain}
C {lab_pin.sym} 120 1750 0 0 {name=l186 lab=vss}
T {1 fin: keeps pin swing off vtrip} 60 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 1750 0 0 {name=Ncascode5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 1720 0 0 {name=l187 lab=pin_gate}
C {lab_pin.sym} 280 1750 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 320 1780 0 0 {name=l189 lab=trip_drain}
C {lab_pin.sym} 320 1750 0 0 {name=l190 lab=vss}
T {1 fin: keeps pin swing off vtrip} 260 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 1750 0 0 {name=Ncascode6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 1720 0 0 {name=l191 lab=pin_gate}
C {lab_pin.sym} 480 1750 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 520 1780 0 0 {name=l193 lab=trip_drain}
C {lab_pin.sym} 520 1750 0 0 {name=l194 lab=vss}
T {1 fin: keeps pin swing off vtrip} 460 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 1750 0 0 {name=Ncascode7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 1720 0 0 {name=l195 lab=pin_gate}
C {lab_pin.sym} 680 1750 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 720 1780 0 0 {name=l197 lab=trip_drain}
C {lab_pin.sym} 720 1750 0 0 {name=l198 lab=vss}
T {1 fin: keeps pin swing off vtrip} 660 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 2050 0 0 {name=Ntrip0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2020 0 0 {name=l199 lab=trip_drain}
C {lab_pin.sym} -720 2050 0 0 {name=l200 lab=vtrip}
C {lab_pin.sym} -680 2080 0 0 {name=l201 lab=trip_source}
C {lab_pin.sym} -680 2050 0 0 {name=l202 lab=vss}
T {1 fin: mirror unit of trip_bias} -740 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 2050 0 0 {name=Ntrip1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2020 0 0 {name=l203 lab=trip_drain}
C {lab_pin.sym} -520 2050 0 0 {name=l204 lab=vtrip}
C {lab_pin.sym} -480 2080 0 0 {name=l205 lab=trip_source}
C {lab_pin.sym} -480 2050 0 0 {name=l206 lab=vss}
T {1 fin: mirror unit of trip_bias} -540 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 2050 0 0 {name=Ntrip2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 2020 0 0 {name=l207 lab=trip_drain}
C {lab_pin.sym} -320 2050 0 0 {name=l208 lab=vtrip}
C {lab_pin.sym} -280 2080 0 0 {name=l209 lab=trip_source}
C {lab_pin.sym} -280 2050 0 0 {name=l210 lab=vss}
T {1 fin: mirror unit of trip_bias} -340 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 2050 0 0 {name=Ntrip3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 2020 0 0 {name=l211 lab=trip_drain}
C {lab_pin.sym} -120 2050 0 0 {name=l212 lab=vtrip}
C {lab_pin.sym} -80 2080 0 0 {name=l213 lab=trip_source}
C {lab_pin.sym} -80 2050 0 0 {name=l214 lab=vss}
T {1 fin: mirror unit of trip_bias} -140 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 2050 0 0 {name=Ntrip4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 2020 0 0 {name=l215 lab=trip_drain}
C {lab_pin.sym} 80 2050 0 0 {name=l216 lab=vtrip}
C {lab_pin.sym} 120 2080 0 0 {name=l217 lab=trip_source}
C {lab_pin.sym} 120 2050 0 0 {name=l218 lab=vss}
T {1 fin: mirror unit of trip_bias} 60 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 2050 0 0 {name=Ntrip5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 2020 0 0 {name=l219 lab=trip_drain}
C {lab_pin.sym} 280 2050 0 0 {name=l220 lab=vtrip}
C {lab_pin.sym} 320 2080 0 0 {name=l221 lab=trip_source}
C {lab_pin.sym} 320 2050 0 0 {name=l222 lab=vss}
T {1 fin: mirror unit of trip_bias} 260 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 2050 0 0 {name=Ntrip6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 2020 0 0 {name=l223 lab=trip_drain}
C {lab_pin.sym} 480 2050 0 0 {name=l224 lab=vtrip}
C {lab_pin.sym} 520 2080 0 0 {name=l225 lab=trip_source}
C {lab_pin.sym} 520 2050 0 0 {name=l226 lab=vss}
T {1 fin: mirror unit of trip_bias} 460 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 2050 0 0 {name=Ntrip7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 2020 0 0 {name=l227 lab=trip_drain}
C {lab_pin.sym} 680 2050 0 0 {name=l228 lab=vtrip}
C {lab_pin.sym} 720 2080 0 0 {name=l229 lab=trip_source}
C {lab_pin.sym} 720 2050 0 0 {name=l230 lab=vss}
T {1 fin: mirror unit of trip_bias} 660 2090 0 0 0.15 0.15 {}
C {res.sym} -700 2350 0 0 {name=Rtrip value="\{10k*res_scale\}"}
C {lab_pin.sym} -700 2320 0 0 {name=l231 lab=trip_source}
C {lab_pin.sym} -700 2380 0 0 {name=l232 lab=vss}
T {degenerates the trip units} -740 2390 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 2650 0 0 {name=Ntail model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -680 2620 0 0 {name=l233 lab=tail}
C {lab_pin.sym} -720 2650 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} -680 2680 0 0 {name=l235 lab=vss}
C {lab_pin.sym} -680 2650 0 0 {name=l236 lab=vss}
T {2 fins, gate at vdd: about 47 uA at ss} -740 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 2950 0 0 {name=Nnand_amp model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} -680 2920 0 0 {name=l237 lab=nand}
C {lab_pin.sym} -720 2950 0 0 {name=l238 lab=amp}
C {lab_pin.sym} -680 2980 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} -680 2950 0 0 {name=l240 lab=vdd}
T {6 fins: threshold 0.44 V} -740 2990 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 2950 0 0 {name=Nnand_gate model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2920 0 0 {name=l241 lab=nand}
C {lab_pin.sym} -520 2950 0 0 {name=l242 lab=gate}
C {lab_pin.sym} -480 2980 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} -480 2950 0 0 {name=l244 lab=vdd}
T {1 fin: idle pull-up} -540 2990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 3250 0 0 {name=Nnand_amp1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 3220 0 0 {name=l245 lab=nand}
C {lab_pin.sym} -720 3250 0 0 {name=l246 lab=amp}
C {lab_pin.sym} -680 3280 0 0 {name=l247 lab=nand_stack2}
C {lab_pin.sym} -680 3250 0 0 {name=l248 lab=vss}
T {1 fin: weak pull-down} -740 3290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 3250 0 0 {name=Nnand_amp2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 3220 0 0 {name=l249 lab=nand_stack2}
C {lab_pin.sym} -520 3250 0 0 {name=l250 lab=amp}
C {lab_pin.sym} -480 3280 0 0 {name=l251 lab=nand_stack1}
C {lab_pin.sym} -480 3250 0 0 {name=l252 lab=vss}
T {1 fin: weak pull-down} -540 3290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 3250 0 0 {name=Nnand_gate_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 3220 0 0 {name=l253 lab=nand_stack1}
C {lab_pin.sym} -320 3250 0 0 {name=l254 lab=gate}
C {lab_pin.sym} -280 3280 0 0 {name=l255 lab=vss}
C {lab_pin.sym} -280 3250 0 0 {name=l256 lab=vss}
T {1 fin: stack foot} -340 3290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 3550 0 0 {name=Ndelay_p1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 3520 0 0 {name=ld1p1 lab=delay1}
C {lab_pin.sym} -2520 3550 0 0 {name=ld1p2 lab=nand}
C {lab_pin.sym} -2480 3580 0 0 {name=ld1p3 lab=vdd}
C {lab_pin.sym} -2480 3550 0 0 {name=ld1p4 lab=vdd}
T {1 fin: light stage} -2540 3590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 3850 0 0 {name=Ndelay_n1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 3820 0 0 {name=ld1n1 lab=delay1}
C {lab_pin.sym} -2520 3850 0 0 {name=ld1n2 lab=nand}
C {lab_pin.sym} -2480 3880 0 0 {name=ld1n3 lab=vss}
C {lab_pin.sym} -2480 3850 0 0 {name=ld1n4 lab=vss}
T {1 fin: light stage} -2540 3890 0 0 0.15 0.15 {}
C {capa.sym} -2500 4150 0 0 {name=Cdelay1 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 4120 0 0 {name=ld1c1 lab=delay1}
C {lab_pin.sym} -2500 4180 0 0 {name=ld1c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 4190 0 0 0.15 0.15 {}
C {capa.sym} -2500 4300 0 0 {name=Cw_delay1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 4270 0 0 {name=ld1w1 lab=delay1}
C {lab_pin.sym} -2500 4330 0 0 {name=ld1w2 lab=vss}
C {devices/pfet.sym} -2500 4600 0 0 {name=Ndelay_p2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 4570 0 0 {name=ld2p1 lab=delay2}
C {lab_pin.sym} -2520 4600 0 0 {name=ld2p2 lab=delay1}
C {lab_pin.sym} -2480 4630 0 0 {name=ld2p3 lab=vdd}
C {lab_pin.sym} -2480 4600 0 0 {name=ld2p4 lab=vdd}
T {1 fin: light stage} -2540 4640 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 4900 0 0 {name=Ndelay_n2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 4870 0 0 {name=ld2n1 lab=delay2}
C {lab_pin.sym} -2520 4900 0 0 {name=ld2n2 lab=delay1}
C {lab_pin.sym} -2480 4930 0 0 {name=ld2n3 lab=vss}
C {lab_pin.sym} -2480 4900 0 0 {name=ld2n4 lab=vss}
T {1 fin: light stage} -2540 4940 0 0 0.15 0.15 {}
C {capa.sym} -2500 5200 0 0 {name=Cdelay2 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 5170 0 0 {name=ld2c1 lab=delay2}
C {lab_pin.sym} -2500 5230 0 0 {name=ld2c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 5240 0 0 0.15 0.15 {}
C {capa.sym} -2500 5350 0 0 {name=Cw_delay2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 5320 0 0 {name=ld2w1 lab=delay2}
C {lab_pin.sym} -2500 5380 0 0 {name=ld2w2 lab=vss}
C {devices/pfet.sym} -2500 5650 0 0 {name=Ndelay_p3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 5620 0 0 {name=ld3p1 lab=delay3}
C {lab_pin.sym} -2520 5650 0 0 {name=ld3p2 lab=delay2}
C {lab_pin.sym} -2480 5680 0 0 {name=ld3p3 lab=vdd}
C {lab_pin.sym} -2480 5650 0 0 {name=ld3p4 lab=vdd}
T {1 fin: light stage} -2540 5690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 5950 0 0 {name=Ndelay_n3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 5920 0 0 {name=ld3n1 lab=delay3}
C {lab_pin.sym} -2520 5950 0 0 {name=ld3n2 lab=delay2}
C {lab_pin.sym} -2480 5980 0 0 {name=ld3n3 lab=vss}
C {lab_pin.sym} -2480 5950 0 0 {name=ld3n4 lab=vss}
T {1 fin: light stage} -2540 5990 0 0 0.15 0.15 {}
C {capa.sym} -2500 6250 0 0 {name=Cdelay3 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 6220 0 0 {name=ld3c1 lab=delay3}
C {lab_pin.sym} -2500 6280 0 0 {name=ld3c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 6290 0 0 0.15 0.15 {}
C {capa.sym} -2500 6400 0 0 {name=Cw_delay3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 6370 0 0 {name=ld3w1 lab=delay3}
C {lab_pin.sym} -2500 6430 0 0 {name=ld3w2 lab=vss}
C {devices/pfet.sym} -2500 6700 0 0 {name=Ndelay_p4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 6670 0 0 {name=ld4p1 lab=delay4}
C {lab_pin.sym} -2520 6700 0 0 {name=ld4p2 lab=delay3}
C {lab_pin.sym} -2480 6730 0 0 {name=ld4p3 lab=vdd}
C {lab_pin.sym} -2480 6700 0 0 {name=ld4p4 lab=vdd}
T {1 fin: light stage} -2540 6740 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 7000 0 0 {name=Ndelay_n4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 6970 0 0 {name=ld4n1 lab=delay4}
C {lab_pin.sym} -2520 7000 0 0 {name=ld4n2 lab=delay3}
C {lab_pin.sym} -2480 7030 0 0 {name=ld4n3 lab=vss}
C {lab_pin.sym} -2480 7000 0 0 {name=ld4n4 lab=vss}
T {1 fin: light stage} -2540 7040 0 0 0.15 0.15 {}
C {capa.sym} -2500 7300 0 0 {name=Cdelay4 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 7270 0 0 {name=ld4c1 lab=delay4}
C {lab_pin.sym} -2500 7330 0 0 {name=ld4c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 7340 0 0 0.15 0.15 {}
C {capa.sym} -2500 7450 0 0 {name=Cw_delay4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 7420 0 0 {name=ld4w1 lab=delay4}
C {lab_pin.sym} -2500 7480 0 0 {name=ld4w2 lab=vss}
C {devices/pfet.sym} -2500 7750 0 0 {name=Ndelay_p5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 7720 0 0 {name=ld5p1 lab=delay5}
C {lab_pin.sym} -2520 7750 0 0 {name=ld5p2 lab=delay4}
C {lab_pin.sym} -2480 7780 0 0 {name=ld5p3 lab=vdd}
C {lab_pin.sym} -2480 7750 0 0 {name=ld5p4 lab=vdd}
T {1 fin: light stage} -2540 7790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 8050 0 0 {name=Ndelay_n5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 8020 0 0 {name=ld5n1 lab=delay5}
C {lab_pin.sym} -2520 8050 0 0 {name=ld5n2 lab=delay4}
C {lab_pin.sym} -2480 8080 0 0 {name=ld5n3 lab=vss}
C {lab_pin.sym} -2480 8050 0 0 {name=ld5n4 lab=vss}
T {1 fin: light stage} -2540 8090 0 0 0.15 0.15 {}
C {capa.sym} -2500 8350 0 0 {name=Cdelay5 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 8320 0 0 {name=ld5c1 lab=delay5}
C {lab_pin.sym} -2500 8380 0 0 {name=ld5c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 8390 0 0 0.15 0.15 {}
C {capa.sym} -2500 8500 0 0 {name=Cw_delay5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 8470 0 0 {name=ld5w1 lab=delay5}
C {lab_pin.sym} -2500 8530 0 0 {name=ld5w2 lab=vss}
C {devices/pfet.sym} -2500 8800 0 0 {name=Ndelay_p6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 8770 0 0 {name=ld6p1 lab=delay6}
C {lab_pin.sym} -2520 8800 0 0 {name=ld6p2 lab=delay5}
C {lab_pin.sym} -2480 8830 0 0 {name=ld6p3 lab=vdd}
C {lab_pin.sym} -2480 8800 0 0 {name=ld6p4 lab=vdd}
T {1 fin: light stage} -2540 8840 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 9100 0 0 {name=Ndelay_n6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 9070 0 0 {name=ld6n1 lab=delay6}
C {lab_pin.sym} -2520 9100 0 0 {name=ld6n2 lab=delay5}
C {lab_pin.sym} -2480 9130 0 0 {name=ld6n3 lab=vss}
C {lab_pin.sym} -2480 9100 0 0 {name=ld6n4 lab=vss}
T {1 fin: light stage} -2540 9140 0 0 0.15 0.15 {}
C {capa.sym} -2500 9400 0 0 {name=Cdelay6 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 9370 0 0 {name=ld6c1 lab=delay6}
C {lab_pin.sym} -2500 9430 0 0 {name=ld6c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 9440 0 0 0.15 0.15 {}
C {capa.sym} -2500 9550 0 0 {name=Cw_delay6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 9520 0 0 {name=ld6w1 lab=delay6}
C {lab_pin.sym} -2500 9580 0 0 {name=ld6w2 lab=vss}
C {devices/pfet.sym} -2500 9850 0 0 {name=Ndelay_p7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 9820 0 0 {name=ld7p1 lab=delay7}
C {lab_pin.sym} -2520 9850 0 0 {name=ld7p2 lab=delay6}
C {lab_pin.sym} -2480 9880 0 0 {name=ld7p3 lab=vdd}
C {lab_pin.sym} -2480 9850 0 0 {name=ld7p4 lab=vdd}
T {1 fin: light stage} -2540 9890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 10150 0 0 {name=Ndelay_n7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 10120 0 0 {name=ld7n1 lab=delay7}
C {lab_pin.sym} -2520 10150 0 0 {name=ld7n2 lab=delay6}
C {lab_pin.sym} -2480 10180 0 0 {name=ld7n3 lab=vss}
C {lab_pin.sym} -2480 10150 0 0 {name=ld7n4 lab=vss}
T {1 fin: light stage} -2540 10190 0 0 0.15 0.15 {}
C {capa.sym} -2500 10450 0 0 {name=Cdelay7 value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} -2500 10420 0 0 {name=ld7c1 lab=delay7}
C {lab_pin.sym} -2500 10480 0 0 {name=ld7c2 lab=vss}
T {0.5 fF: short stages pass a lone bit} -2540 10490 0 0 0.15 0.15 {}
C {capa.sym} -2500 10600 0 0 {name=Cw_delay7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -2500 10570 0 0 {name=ld7w1 lab=delay7}
C {lab_pin.sym} -2500 10630 0 0 {name=ld7w2 lab=vss}
C {devices/pfet.sym} -2500 10900 0 0 {name=Ndelay_p8 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 10870 0 0 {name=ld8p1 lab=out}
C {lab_pin.sym} -2520 10900 0 0 {name=ld8p2 lab=delay7}
C {lab_pin.sym} -2480 10930 0 0 {name=ld8p3 lab=vdd}
C {lab_pin.sym} -2480 10900 0 0 {name=ld8p4 lab=vdd}
T {1 fin: light stage} -2540 10940 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2500 11200 0 0 {name=Ndelay_n8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 11170 0 0 {name=ld8n1 lab=out}
C {lab_pin.sym} -2520 11200 0 0 {name=ld8n2 lab=delay7}
C {lab_pin.sym} -2480 11230 0 0 {name=ld8n3 lab=vss}
C {lab_pin.sym} -2480 11200 0 0 {name=ld8n4 lab=vss}
T {1 fin: light stage} -2540 11240 0 0 0.15 0.15 {}
