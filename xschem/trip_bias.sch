v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code 16 sets the comparators' trip point near -50 mV of pin less strobe} -700 -1200 0 0 0.2 0.2 {}
T {Each comparator sinks four times the replica current} -700 -1170 0 0 0.2 0.2 {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=tcode0}
C {ipin.sym} -900 -640 0 0 {name=p2 lab=tcode1}
C {ipin.sym} -900 -580 0 0 {name=p3 lab=tcode2}
C {ipin.sym} -900 -520 0 0 {name=p4 lab=tcode3}
C {ipin.sym} -900 -460 0 0 {name=p5 lab=tcode4}
C {opin.sym} -900 -400 0 0 {name=p6 lab=vtrip}
C {iopin.sym} -900 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p8 lab=vss}
C {devices/pfet.sym} -700 -950 0 0 {name=Ninv0_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -980 0 0 {name=l1 lab=tcode0_b}
C {lab_pin.sym} -720 -950 0 0 {name=l2 lab=tcode0}
C {lab_pin.sym} -680 -920 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -680 -950 0 0 {name=l4 lab=vdd}
T {1 fin: bit inverter} -740 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 -950 0 0 {name=Ninv0_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -980 0 0 {name=l5 lab=tcode0_b}
C {lab_pin.sym} -520 -950 0 0 {name=l6 lab=tcode0}
C {lab_pin.sym} -480 -920 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 -950 0 0 {name=l8 lab=vss}
T {1 fin: bit inverter} -540 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 -950 0 0 {name=Ninv1_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -980 0 0 {name=l9 lab=tcode1_b}
C {lab_pin.sym} -320 -950 0 0 {name=l10 lab=tcode1}
C {lab_pin.sym} -280 -920 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -280 -950 0 0 {name=l12 lab=vdd}
T {1 fin: bit inverter} -340 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -950 0 0 {name=Ninv1_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -980 0 0 {name=l13 lab=tcode1_b}
C {lab_pin.sym} -120 -950 0 0 {name=l14 lab=tcode1}
C {lab_pin.sym} -80 -920 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -80 -950 0 0 {name=l16 lab=vss}
T {1 fin: bit inverter} -140 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 -950 0 0 {name=Ninv2_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -980 0 0 {name=l17 lab=tcode2_b}
C {lab_pin.sym} 80 -950 0 0 {name=l18 lab=tcode2}
C {lab_pin.sym} 120 -920 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 120 -950 0 0 {name=l20 lab=vdd}
T {1 fin: bit inverter} 60 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -950 0 0 {name=Ninv2_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 -980 0 0 {name=l21 lab=tcode2_b}
C {lab_pin.sym} 280 -950 0 0 {name=l22 lab=tcode2}
C {lab_pin.sym} 320 -920 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -950 0 0 {name=l24 lab=vss}
T {1 fin: bit inverter} 260 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 -950 0 0 {name=Ninv3_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 -980 0 0 {name=l25 lab=tcode3_b}
C {lab_pin.sym} 480 -950 0 0 {name=l26 lab=tcode3}
C {lab_pin.sym} 520 -920 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 520 -950 0 0 {name=l28 lab=vdd}
T {1 fin: bit inverter} 460 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 -950 0 0 {name=Ninv3_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 -980 0 0 {name=l29 lab=tcode3_b}
C {lab_pin.sym} 680 -950 0 0 {name=l30 lab=tcode3}
C {lab_pin.sym} 720 -920 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -950 0 0 {name=l32 lab=vss}
T {1 fin: bit inverter} 660 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 -950 0 0 {name=Ninv4_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 920 -980 0 0 {name=l33 lab=tcode4_b}
C {lab_pin.sym} 880 -950 0 0 {name=l34 lab=tcode4}
C {lab_pin.sym} 920 -920 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920 -950 0 0 {name=l36 lab=vdd}
T {1 fin: bit inverter} 860 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1100 -950 0 0 {name=Ninv4_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 -980 0 0 {name=l37 lab=tcode4_b}
C {lab_pin.sym} 1080 -950 0 0 {name=l38 lab=tcode4}
C {lab_pin.sym} 1120 -920 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1120 -950 0 0 {name=l40 lab=vss}
T {1 fin: bit inverter} 1060 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 -650 0 0 {name=Nref0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -680 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} -720 -650 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} -680 -620 0 0 {name=l43 lab=ref_source}
C {lab_pin.sym} -680 -650 0 0 {name=l44 lab=vdd}
T {1 fin: reference unit} -740 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 -650 0 0 {name=Nref1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -680 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} -520 -650 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} -480 -620 0 0 {name=l47 lab=ref_source}
C {lab_pin.sym} -480 -650 0 0 {name=l48 lab=vdd}
T {1 fin: reference unit} -540 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 -650 0 0 {name=Nref2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -680 0 0 {name=l49 lab=pbias}
C {lab_pin.sym} -320 -650 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} -280 -620 0 0 {name=l51 lab=ref_source}
C {lab_pin.sym} -280 -650 0 0 {name=l52 lab=vdd}
T {1 fin: reference unit} -340 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 -650 0 0 {name=Nref3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -680 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} -120 -650 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} -80 -620 0 0 {name=l55 lab=ref_source}
C {lab_pin.sym} -80 -650 0 0 {name=l56 lab=vdd}
T {1 fin: reference unit} -140 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 -650 0 0 {name=Nref4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -680 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 80 -650 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 120 -620 0 0 {name=l59 lab=ref_source}
C {lab_pin.sym} 120 -650 0 0 {name=l60 lab=vdd}
T {1 fin: reference unit} 60 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 -650 0 0 {name=Nref5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 -680 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 280 -650 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 320 -620 0 0 {name=l63 lab=ref_source}
C {lab_pin.sym} 320 -650 0 0 {name=l64 lab=vdd}
T {1 fin: reference unit} 260 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 -650 0 0 {name=Nref6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 -680 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 480 -650 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 520 -620 0 0 {name=l67 lab=ref_source}
C {lab_pin.sym} 520 -650 0 0 {name=l68 lab=vdd}
T {1 fin: reference unit} 460 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 -650 0 0 {name=Nref7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 -680 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 680 -650 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 720 -620 0 0 {name=l71 lab=ref_source}
C {lab_pin.sym} 720 -650 0 0 {name=l72 lab=vdd}
T {1 fin: reference unit} 660 -610 0 0 0.15 0.15 {}
C {res.sym} -700 -350 0 0 {name=Rref_deg value="\{340k*res_scale\}"}
C {lab_pin.sym} -700 -380 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -700 -320 0 0 {name=l74 lab=ref_source}
T {units degenerated by 0.15 V} -740 -310 0 0 0.15 0.15 {}
C {res.sym} -500 -350 0 0 {name=Rref value="\{570k*res_scale\}"}
C {lab_pin.sym} -500 -380 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} -500 -320 0 0 {name=l76 lab=vss}
T {0.44 uA, 55 nA a unit} -540 -310 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 -50 0 0 {name=Ndac0_0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -80 0 0 {name=l77 lab=dac0}
C {lab_pin.sym} -720 -50 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} -680 -20 0 0 {name=l79 lab=dac_source0}
C {lab_pin.sym} -680 -50 0 0 {name=l80 lab=vdd}
T {1 fin: bit 0 unit} -740 -10 0 0 0.15 0.15 {}
C {res.sym} -700 250 0 0 {name=Rdac0 value="\{2700k*res_scale\}"}
C {lab_pin.sym} -700 220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -700 280 0 0 {name=l82 lab=dac_source0}
C {devices/pfet.sym} -700 550 0 0 {name=Nswitch0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 520 0 0 {name=l83 lab=vtrip_ref}
C {lab_pin.sym} -720 550 0 0 {name=l84 lab=tcode0_b}
C {lab_pin.sym} -680 580 0 0 {name=l85 lab=dac0}
C {lab_pin.sym} -680 550 0 0 {name=l86 lab=vdd}
T {1 fin: bit switch} -740 590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 850 0 0 {name=Ndac1_0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 820 0 0 {name=l87 lab=dac1}
C {lab_pin.sym} -720 850 0 0 {name=l88 lab=pbias}
C {lab_pin.sym} -680 880 0 0 {name=l89 lab=dac_source1}
C {lab_pin.sym} -680 850 0 0 {name=l90 lab=vdd}
T {1 fin: bit 1 unit} -740 890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 850 0 0 {name=Ndac1_1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 820 0 0 {name=l91 lab=dac1}
C {lab_pin.sym} -520 850 0 0 {name=l92 lab=pbias}
C {lab_pin.sym} -480 880 0 0 {name=l93 lab=dac_source1}
C {lab_pin.sym} -480 850 0 0 {name=l94 lab=vdd}
T {1 fin: bit 1 unit} -540 890 0 0 0.15 0.15 {}
C {res.sym} -700 1150 0 0 {name=Rdac1 value="\{1350k*res_scale\}"}
C {lab_pin.sym} -700 1120 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} -700 1180 0 0 {name=l96 lab=dac_source1}
C {devices/pfet.sym} -700 1450 0 0 {name=Nswitch1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1420 0 0 {name=l97 lab=vtrip_ref}
C {lab_pin.sym} -720 1450 0 0 {name=l98 lab=tcode1_b}
C {lab_pin.sym} -680 1480 0 0 {name=l99 lab=dac1}
C {lab_pin.sym} -680 1450 0 0 {name=l100 lab=vdd}
T {1 fin: bit switch} -740 1490 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 1750 0 0 {name=Ndac2_0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1720 0 0 {name=l101 lab=dac2}
C {lab_pin.sym} -720 1750 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} -680 1780 0 0 {name=l103 lab=dac_source2}
C {lab_pin.sym} -680 1750 0 0 {name=l104 lab=vdd}
T {1 fin: bit 2 unit} -740 1790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 1750 0 0 {name=Ndac2_1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 1720 0 0 {name=l105 lab=dac2}
C {lab_pin.sym} -520 1750 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} -480 1780 0 0 {name=l107 lab=dac_source2}
C {lab_pin.sym} -480 1750 0 0 {name=l108 lab=vdd}
T {1 fin: bit 2 unit} -540 1790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 1750 0 0 {name=Ndac2_2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 1720 0 0 {name=l109 lab=dac2}
C {lab_pin.sym} -320 1750 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} -280 1780 0 0 {name=l111 lab=dac_source2}
C {lab_pin.sym} -280 1750 0 0 {name=l112 lab=vdd}
T {1 fin: bit 2 unit} -340 1790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 1750 0 0 {name=Ndac2_3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 1720 0 0 {name=l113 lab=dac2}
C {lab_pin.sym} -120 1750 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} -80 1780 0 0 {name=l115 lab=dac_source2}
C {lab_pin.sym} -80 1750 0 0 {name=l116 lab=vdd}
T {1 fin: bit 2 unit} -140 1790 0 0 0.15 0.15 {}
C {res.sym} -700 2050 0 0 {name=Rdac2 value="\{675k*res_scale\}"}
C {lab_pin.sym} -700 2020 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -700 2080 0 0 {name=l118 lab=dac_source2}
C {devices/pfet.sym} -700 2350 0 0 {name=Nswitch2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2320 0 0 {name=l119 lab=vtrip_ref}
C {lab_pin.sym} -720 2350 0 0 {name=l120 lab=tcode2_b}
C {lab_pin.sym} -680 2380 0 0 {name=l121 lab=dac2}
C {lab_pin.sym} -680 2350 0 0 {name=l122 lab=vdd}
T {1 fin: bit switch} -740 2390 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 2650 0 0 {name=Ndac3_0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2620 0 0 {name=l123 lab=dac3}
C {lab_pin.sym} -720 2650 0 0 {name=l124 lab=pbias}
C {lab_pin.sym} -680 2680 0 0 {name=l125 lab=dac_source3}
C {lab_pin.sym} -680 2650 0 0 {name=l126 lab=vdd}
T {1 fin: bit 3 unit} -740 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 2650 0 0 {name=Ndac3_1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2620 0 0 {name=l127 lab=dac3}
C {lab_pin.sym} -520 2650 0 0 {name=l128 lab=pbias}
C {lab_pin.sym} -480 2680 0 0 {name=l129 lab=dac_source3}
C {lab_pin.sym} -480 2650 0 0 {name=l130 lab=vdd}
T {1 fin: bit 3 unit} -540 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 2650 0 0 {name=Ndac3_2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 2620 0 0 {name=l131 lab=dac3}
C {lab_pin.sym} -320 2650 0 0 {name=l132 lab=pbias}
C {lab_pin.sym} -280 2680 0 0 {name=l133 lab=dac_source3}
C {lab_pin.sym} -280 2650 0 0 {name=l134 lab=vdd}
T {1 fin: bit 3 unit} -340 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 2650 0 0 {name=Ndac3_3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 2620 0 0 {name=l135 lab=dac3}
C {lab_pin.sym} -120 2650 0 0 {name=l136 lab=pbias}
C {lab_pin.sym} -80 2680 0 0 {name=l137 lab=dac_source3}
C {lab_pin.sym} -80 2650 0 0 {name=l138 lab=vdd}
T {1 fin: bit 3 unit} -140 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 2650 0 0 {name=Ndac3_4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 2620 0 0 {name=l139 lab=dac3}
C {lab_pin.sym} 80 2650 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 120 2680 0 0 {name=l141 lab=dac_source3}
C {lab_pin.sym} 120 2650 0 0 {name=l142 lab=vdd}
T {1 fin: bit 3 unit} 60 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 2650 0 0 {name=Ndac3_5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 2620 0 0 {name=l143 lab=dac3}
C {lab_pin.sym} 280 2650 0 0 {name=l144 lab=pbias}
C {lab_pin.sym} 320 2680 0 0 {name=l145 lab=dac_source3}
C {lab_pin.sym} 320 2650 0 0 {name=l146 lab=vdd}
T {1 fin: bit 3 unit} 260 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 2650 0 0 {name=Ndac3_6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 2620 0 0 {name=l147 lab=dac3}
C {lab_pin.sym} 480 2650 0 0 {name=l148 lab=pbias}
C {lab_pin.sym} 520 2680 0 0 {name=l149 lab=dac_source3}
C {lab_pin.sym} 520 2650 0 0 {name=l150 lab=vdd}
T {1 fin: bit 3 unit} 460 2690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 2650 0 0 {name=Ndac3_7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 2620 0 0 {name=l151 lab=dac3}
C {lab_pin.sym} 680 2650 0 0 {name=l152 lab=pbias}
C {lab_pin.sym} 720 2680 0 0 {name=l153 lab=dac_source3}
C {lab_pin.sym} 720 2650 0 0 {name=l154 lab=vdd}
T {1 fin: bit 3 unit} 660 2690 0 0 0.15 0.15 {}
C {res.sym} -700 2950 0 0 {name=Rdac3 value="\{337k*res_scale\}"}
C {lab_pin.sym} -700 2920 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} -700 2980 0 0 {name=l156 lab=dac_source3}
C {devices/pfet.sym} -700 3250 0 0 {name=Nswitch3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 3220 0 0 {name=l157 lab=vtrip_ref}
C {lab_pin.sym} -720 3250 0 0 {name=l158 lab=tcode3_b}
C {lab_pin.sym} -680 3280 0 0 {name=l159 lab=dac3}
C {lab_pin.sym} -680 3250 0 0 {name=l160 lab=vdd}
T {1 fin: bit switch} -740 3290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 3550 0 0 {name=Ndac4_0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 3520 0 0 {name=l161 lab=dac4}
C {lab_pin.sym} -720 3550 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} -680 3580 0 0 {name=l163 lab=dac_source4}
C {lab_pin.sym} -680 3550 0 0 {name=l164 lab=vdd}
T {1 fin: bit 4 unit} -740 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 3550 0 0 {name=Ndac4_1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 3520 0 0 {name=l165 lab=dac4}
C {lab_pin.sym} -520 3550 0 0 {name=l166 lab=pbias}
C {lab_pin.sym} -480 3580 0 0 {name=l167 lab=dac_source4}
C {lab_pin.sym} -480 3550 0 0 {name=l168 lab=vdd}
T {1 fin: bit 4 unit} -540 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 3550 0 0 {name=Ndac4_2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 3520 0 0 {name=l169 lab=dac4}
C {lab_pin.sym} -320 3550 0 0 {name=l170 lab=pbias}
C {lab_pin.sym} -280 3580 0 0 {name=l171 lab=dac_source4}
C {lab_pin.sym} -280 3550 0 0 {name=l172 lab=vdd}
T {1 fin: bit 4 unit} -340 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 3550 0 0 {name=Ndac4_3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 3520 0 0 {name=l173 lab=dac4}
C {lab_pin.sym} -120 3550 0 0 {name=l174 lab=pbias}
C {lab_pin.sym} -80 3580 0 0 {name=l175 lab=dac_source4}
C {lab_pin.sym} -80 3550 0 0 {name=l176 lab=vdd}
T {1 fin: bit 4 unit} -140 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 3550 0 0 {name=Ndac4_4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3520 0 0 {name=l177 lab=dac4}
C {lab_pin.sym} 80 3550 0 0 {name=l178 lab=pbias}
C {lab_pin.sym} 120 3580 0 0 {name=l179 lab=dac_source4}
C {lab_pin.sym} 120 3550 0 0 {name=l180 lab=vdd}
T {1 fin: bit 4 unit} 60 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 3550 0 0 {name=Ndac4_5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 3520 0 0 {name=l181 lab=dac4}
C {lab_pin.sym} 280 3550 0 0 {name=l182 lab=pbias}
C {lab_pin.sym} 320 3580 0 0 {name=l183 lab=dac_source4}
C {lab_pin.sym} 320 3550 0 0 {name=l184 lab=vdd}
T {1 fin: bit 4 unit} 260 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 3550 0 0 {name=Ndac4_6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 3520 0 0 {name=l185 lab=dac4}
C {lab_pin.sym} 480 3550 0 0 {name=l186 lab=pbias}
C {lab_pin.sym} 520 3580 0 0 {name=l187 lab=dac_source4}
C {lab_pin.sym} 520 3550 0 0 {name=l188 lab=vdd}
T {1 fin: bit 4 unit} 460 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 3550 0 0 {name=Ndac4_7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 3520 0 0 {name=l189 lab=dac4}
C {lab_pin.sym} 680 3550 0 0 {name=l190 lab=pbias}
C {lab_pin.sym} 720 3580 0 0 {name=l191 lab=dac_source4}
C {lab_pin.sym} 720 3550 0 0 {name=l192 lab=vdd}
T {1 fin: bit 4 unit} 660 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 3550 0 0 {name=Ndac4_8 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 920 3520 0 0 {name=l193 lab=dac4}
C {lab_pin.sym} 880 3550 0 0 {name=l194 lab=pbias}
C {lab_pin.sym} 920 3580 0 0 {name=l195 lab=dac_source4}
C {lab_pin.sym} 920 3550 0 0 {name=l196 lab=vdd}
T {1 fin: bit 4 unit} 860 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1100 3550 0 0 {name=Ndac4_9 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 3520 0 0 {name=l197 lab=dac4}
C {lab_pin.sym} 1080 3550 0 0 {name=l198 lab=pbias}
C {lab_pin.sym} 1120 3580 0 0 {name=l199 lab=dac_source4}
C {lab_pin.sym} 1120 3550 0 0 {name=l200 lab=vdd}
T {1 fin: bit 4 unit} 1060 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 3850 0 0 {name=Ndac4_10 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 3820 0 0 {name=l201 lab=dac4}
C {lab_pin.sym} -720 3850 0 0 {name=l202 lab=pbias}
C {lab_pin.sym} -680 3880 0 0 {name=l203 lab=dac_source4}
C {lab_pin.sym} -680 3850 0 0 {name=l204 lab=vdd}
T {1 fin: bit 4 unit} -740 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 3850 0 0 {name=Ndac4_11 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 3820 0 0 {name=l205 lab=dac4}
C {lab_pin.sym} -520 3850 0 0 {name=l206 lab=pbias}
C {lab_pin.sym} -480 3880 0 0 {name=l207 lab=dac_source4}
C {lab_pin.sym} -480 3850 0 0 {name=l208 lab=vdd}
T {1 fin: bit 4 unit} -540 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 3850 0 0 {name=Ndac4_12 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 3820 0 0 {name=l209 lab=dac4}
C {lab_pin.sym} -320 3850 0 0 {name=l210 lab=pbias}
C {lab_pin.sym} -280 3880 0 0 {name=l211 lab=dac_source4}
C {lab_pin.sym} -280 3850 0 0 {name=l212 lab=vdd}
T {1 fin: bit 4 unit} -340 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 3850 0 0 {name=Ndac4_13 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 3820 0 0 {name=l213 lab=dac4}
C {lab_pin.sym} -120 3850 0 0 {name=l214 lab=pbias}
C {lab_pin.sym} -80 3880 0 0 {name=l215 lab=dac_source4}
C {lab_pin.sym} -80 3850 0 0 {name=l216 lab=vdd}
T {1 fin: bit 4 unit} -140 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} 100 3850 0 0 {name=Ndac4_14 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3820 0 0 {name=l217 lab=dac4}
C {lab_pin.sym} 80 3850 0 0 {name=l218 lab=pbias}
C {lab_pin.sym} 120 3880 0 0 {name=l219 lab=dac_source4}
C {lab_pin.sym} 120 3850 0 0 {name=l220 lab=vdd}
T {1 fin: bit 4 unit} 60 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 3850 0 0 {name=Ndac4_15 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 3820 0 0 {name=l221 lab=dac4}
C {lab_pin.sym} 280 3850 0 0 {name=l222 lab=pbias}
C {lab_pin.sym} 320 3880 0 0 {name=l223 lab=dac_source4}
C {lab_pin.sym} 320 3850 0 0 {name=l224 lab=vdd}
T {1 fin: bit 4 unit} 260 3890 0 0 0.15 0.15 {}
C {res.sym} -700 4150 0 0 {name=Rdac4 value="\{168k*res_scale\}"}
C {lab_pin.sym} -700 4120 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} -700 4180 0 0 {name=l226 lab=dac_source4}
C {devices/pfet.sym} -700 4450 0 0 {name=Nswitch4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 4420 0 0 {name=l227 lab=vtrip_ref}
C {lab_pin.sym} -720 4450 0 0 {name=l228 lab=tcode4_b}
C {lab_pin.sym} -680 4480 0 0 {name=l229 lab=dac4}
C {lab_pin.sym} -680 4450 0 0 {name=l230 lab=vdd}
T {1 fin: bit switch} -740 4490 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 4750 0 0 {name=Noffset0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 4720 0 0 {name=l231 lab=vtrip_ref}
C {lab_pin.sym} -720 4750 0 0 {name=l232 lab=pbias}
C {lab_pin.sym} -680 4780 0 0 {name=l233 lab=offset_source}
C {lab_pin.sym} -680 4750 0 0 {name=l234 lab=vdd}
T {1 fin: code 0 current} -740 4790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 4750 0 0 {name=Noffset1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 4720 0 0 {name=l235 lab=vtrip_ref}
C {lab_pin.sym} -520 4750 0 0 {name=l236 lab=pbias}
C {lab_pin.sym} -480 4780 0 0 {name=l237 lab=offset_source}
C {lab_pin.sym} -480 4750 0 0 {name=l238 lab=vdd}
T {1 fin: code 0 current} -540 4790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 4750 0 0 {name=Noffset2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 4720 0 0 {name=l239 lab=vtrip_ref}
C {lab_pin.sym} -320 4750 0 0 {name=l240 lab=pbias}
C {lab_pin.sym} -280 4780 0 0 {name=l241 lab=offset_source}
C {lab_pin.sym} -280 4750 0 0 {name=l242 lab=vdd}
T {1 fin: code 0 current} -340 4790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 4750 0 0 {name=Noffset3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 4720 0 0 {name=l243 lab=vtrip_ref}
C {lab_pin.sym} -120 4750 0 0 {name=l244 lab=pbias}
C {lab_pin.sym} -80 4780 0 0 {name=l245 lab=offset_source}
C {lab_pin.sym} -80 4750 0 0 {name=l246 lab=vdd}
T {1 fin: code 0 current} -140 4790 0 0 0.15 0.15 {}
C {res.sym} -700 5050 0 0 {name=Roffset value="\{675k*res_scale\}"}
C {lab_pin.sym} -700 5020 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} -700 5080 0 0 {name=l248 lab=offset_source}
C {devices/nfet.sym} -700 5350 0 0 {name=Nreplica model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 5320 0 0 {name=l249 lab=vtrip_ref}
C {lab_pin.sym} -720 5350 0 0 {name=l250 lab=vtrip_ref}
C {lab_pin.sym} -680 5380 0 0 {name=l251 lab=replica_source}
C {lab_pin.sym} -680 5350 0 0 {name=l252 lab=vss}
T {1 fin: one eighth of a comparator's trip units} -740 5390 0 0 0.15 0.15 {}
C {res.sym} -700 5650 0 0 {name=Rreplica value="\{80k*res_scale\}"}
C {lab_pin.sym} -700 5620 0 0 {name=l253 lab=replica_source}
C {lab_pin.sym} -700 5680 0 0 {name=l254 lab=vss}
T {8 x Rtrip} -740 5690 0 0 0.15 0.15 {}
C {capa.sym} -700 6250 0 0 {name=Cw_pbias value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 6220 0 0 {name=l257 lab=pbias}
C {lab_pin.sym} -700 6280 0 0 {name=l258 lab=vss}
C {capa.sym} -500 6250 0 0 {name=Cw_ref_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 6220 0 0 {name=l259 lab=ref_source}
C {lab_pin.sym} -500 6280 0 0 {name=l260 lab=vss}
C {capa.sym} -300 6250 0 0 {name=Cw_offset_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 6220 0 0 {name=l261 lab=offset_source}
C {lab_pin.sym} -300 6280 0 0 {name=l262 lab=vss}
C {capa.sym} -100 6250 0 0 {name=Cw_replica_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 6220 0 0 {name=l263 lab=replica_source}
C {lab_pin.sym} -100 6280 0 0 {name=l264 lab=vss}
C {capa.sym} 100 6250 0 0 {name=Cw_dac0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 6220 0 0 {name=l265 lab=dac0}
C {lab_pin.sym} 100 6280 0 0 {name=l266 lab=vss}
C {capa.sym} 300 6250 0 0 {name=Cw_dac1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 6220 0 0 {name=l267 lab=dac1}
C {lab_pin.sym} 300 6280 0 0 {name=l268 lab=vss}
C {capa.sym} 500 6250 0 0 {name=Cw_dac2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 6220 0 0 {name=l269 lab=dac2}
C {lab_pin.sym} 500 6280 0 0 {name=l270 lab=vss}
C {capa.sym} 700 6250 0 0 {name=Cw_dac3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 6220 0 0 {name=l271 lab=dac3}
C {lab_pin.sym} 700 6280 0 0 {name=l272 lab=vss}
C {capa.sym} 900 6250 0 0 {name=Cw_dac4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 6220 0 0 {name=l273 lab=dac4}
C {lab_pin.sym} 900 6280 0 0 {name=l274 lab=vss}
C {capa.sym} 1100 6250 0 0 {name=Cw_dac_source0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 6220 0 0 {name=l275 lab=dac_source0}
C {lab_pin.sym} 1100 6280 0 0 {name=l276 lab=vss}
C {capa.sym} -700 6550 0 0 {name=Cw_dac_source1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 6520 0 0 {name=l277 lab=dac_source1}
C {lab_pin.sym} -700 6580 0 0 {name=l278 lab=vss}
C {capa.sym} -500 6550 0 0 {name=Cw_dac_source2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 6520 0 0 {name=l279 lab=dac_source2}
C {lab_pin.sym} -500 6580 0 0 {name=l280 lab=vss}
C {capa.sym} -300 6550 0 0 {name=Cw_dac_source3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 6520 0 0 {name=l281 lab=dac_source3}
C {lab_pin.sym} -300 6580 0 0 {name=l282 lab=vss}
C {capa.sym} -100 6550 0 0 {name=Cw_dac_source4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 6520 0 0 {name=l283 lab=dac_source4}
C {lab_pin.sym} -100 6580 0 0 {name=l284 lab=vss}
C {capa.sym} 100 6550 0 0 {name=Cw_tcode0_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 6520 0 0 {name=l285 lab=tcode0_b}
C {lab_pin.sym} 100 6580 0 0 {name=l286 lab=vss}
C {capa.sym} 300 6550 0 0 {name=Cw_tcode1_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 6520 0 0 {name=l287 lab=tcode1_b}
C {lab_pin.sym} 300 6580 0 0 {name=l288 lab=vss}
C {capa.sym} 500 6550 0 0 {name=Cw_tcode2_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 6520 0 0 {name=l289 lab=tcode2_b}
C {lab_pin.sym} 500 6580 0 0 {name=l290 lab=vss}
C {capa.sym} 700 6550 0 0 {name=Cw_tcode3_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 6520 0 0 {name=l291 lab=tcode3_b}
C {lab_pin.sym} 700 6580 0 0 {name=l292 lab=vss}
C {capa.sym} 900 6550 0 0 {name=Cw_tcode4_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 6520 0 0 {name=l293 lab=tcode4_b}
C {lab_pin.sym} 900 6580 0 0 {name=l294 lab=vss}
C {capa.sym} 1100 6550 0 0 {name=Cw_vtrip value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 6520 0 0 {name=l295 lab=vtrip}
C {lab_pin.sym} 1100 6580 0 0 {name=l296 lab=vss}
T {The DAC and replica set vtrip_ref, and a two-stage amplifier copies it onto vtrip} 1300 -1200 0 0 0.2 0.2 {}
T {through a second replica whose source is compared with the first one} 1300 -1170 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1300 -950 0 0 {name=Ndump0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 -980 0 0 {name=l_Ndump0_d lab=vss}
C {lab_pin.sym} 1280 -950 0 0 {name=l_Ndump0_g lab=tcode0}
C {lab_pin.sym} 1320 -920 0 0 {name=l_Ndump0_s lab=dac0}
C {lab_pin.sym} 1320 -950 0 0 {name=l_Ndump0_b lab=vdd}
T {steers an idle bit away} 1260 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -950 0 0 {name=Ndump1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1520 -980 0 0 {name=l_Ndump1_d lab=vss}
C {lab_pin.sym} 1480 -950 0 0 {name=l_Ndump1_g lab=tcode1}
C {lab_pin.sym} 1520 -920 0 0 {name=l_Ndump1_s lab=dac1}
C {lab_pin.sym} 1520 -950 0 0 {name=l_Ndump1_b lab=vdd}
T {steers an idle bit away} 1460 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1700 -950 0 0 {name=Ndump2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1720 -980 0 0 {name=l_Ndump2_d lab=vss}
C {lab_pin.sym} 1680 -950 0 0 {name=l_Ndump2_g lab=tcode2}
C {lab_pin.sym} 1720 -920 0 0 {name=l_Ndump2_s lab=dac2}
C {lab_pin.sym} 1720 -950 0 0 {name=l_Ndump2_b lab=vdd}
T {steers an idle bit away} 1660 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 -950 0 0 {name=Ndump3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1920 -980 0 0 {name=l_Ndump3_d lab=vss}
C {lab_pin.sym} 1880 -950 0 0 {name=l_Ndump3_g lab=tcode3}
C {lab_pin.sym} 1920 -920 0 0 {name=l_Ndump3_s lab=dac3}
C {lab_pin.sym} 1920 -950 0 0 {name=l_Ndump3_b lab=vdd}
T {steers an idle bit away} 1860 -910 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 -950 0 0 {name=Ndump4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2120 -980 0 0 {name=l_Ndump4_d lab=vss}
C {lab_pin.sym} 2080 -950 0 0 {name=l_Ndump4_g lab=tcode4}
C {lab_pin.sym} 2120 -920 0 0 {name=l_Ndump4_s lab=dac4}
C {lab_pin.sym} 2120 -950 0 0 {name=l_Ndump4_b lab=vdd}
T {steers an idle bit away} 2060 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 -650 0 0 {name=Nsense model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 -680 0 0 {name=l_Nsense_d lab=vtrip}
C {lab_pin.sym} 1280 -650 0 0 {name=l_Nsense_g lab=vtrip}
C {lab_pin.sym} 1320 -620 0 0 {name=l_Nsense_s lab=sense_source}
C {lab_pin.sym} 1320 -650 0 0 {name=l_Nsense_b lab=vss}
T {matches Nreplica} 1260 -610 0 0 0.15 0.15 {}
C {res.sym} 1500 -650 0 0 {name=Rsense value="\{80k*res_scale\}"}
C {lab_pin.sym} 1500 -680 0 0 {name=l_Rsense_p lab=sense_source}
C {lab_pin.sym} 1500 -620 0 0 {name=l_Rsense_m lab=vss}
T {matches Rreplica} 1460 -610 0 0 0.15 0.15 {}
C {vsource.sym} 1700 -650 0 0 {name=Vloop value=0}
C {lab_pin.sym} 1700 -680 0 0 {name=l_Vloop_p lab=sense_input}
C {lab_pin.sym} 1700 -620 0 0 {name=l_Vloop_m lab=sense_source}
T {loop break for the stability test} 1660 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 -650 0 0 {name=Nbias model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1920 -680 0 0 {name=l_Nbias_d lab=ota_bias}
C {lab_pin.sym} 1880 -650 0 0 {name=l_Nbias_g lab=ota_bias}
C {lab_pin.sym} 1920 -620 0 0 {name=l_Nbias_s lab=vdd}
C {lab_pin.sym} 1920 -650 0 0 {name=l_Nbias_b lab=vdd}
T {2 fins: bias diode} 1860 -610 0 0 0.15 0.15 {}
C {res.sym} 2100 -650 0 0 {name=Rbias value="\{100k*res_scale\}"}
C {lab_pin.sym} 2100 -680 0 0 {name=l_Rbias_p lab=ota_bias}
C {lab_pin.sym} 2100 -620 0 0 {name=l_Rbias_m lab=vss}
T {about 4 uA at tt} 2060 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 -350 0 0 {name=Ntail model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1320 -380 0 0 {name=l_Ntail_d lab=tail}
C {lab_pin.sym} 1280 -350 0 0 {name=l_Ntail_g lab=ota_bias}
C {lab_pin.sym} 1320 -320 0 0 {name=l_Ntail_s lab=vdd}
C {lab_pin.sym} 1320 -350 0 0 {name=l_Ntail_b lab=vdd}
T {8 fins: 16 uA tail} 1260 -310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -350 0 0 {name=Ninput_ref model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1520 -380 0 0 {name=l_Ninput_ref_d lab=drive}
C {lab_pin.sym} 1480 -350 0 0 {name=l_Ninput_ref_g lab=replica_source}
C {lab_pin.sym} 1520 -320 0 0 {name=l_Ninput_ref_s lab=tail}
C {lab_pin.sym} 1520 -350 0 0 {name=l_Ninput_ref_b lab=vdd}
T {4 fins: input pair} 1460 -310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1700 -350 0 0 {name=Ninput_sense model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1720 -380 0 0 {name=l_Ninput_sense_d lab=mirror}
C {lab_pin.sym} 1680 -350 0 0 {name=l_Ninput_sense_g lab=sense_input}
C {lab_pin.sym} 1720 -320 0 0 {name=l_Ninput_sense_s lab=tail}
C {lab_pin.sym} 1720 -350 0 0 {name=l_Ninput_sense_b lab=vdd}
T {4 fins: input pair} 1660 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 -350 0 0 {name=Nmirror model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1920 -380 0 0 {name=l_Nmirror_d lab=mirror}
C {lab_pin.sym} 1880 -350 0 0 {name=l_Nmirror_g lab=mirror}
C {lab_pin.sym} 1920 -320 0 0 {name=l_Nmirror_s lab=vss}
C {lab_pin.sym} 1920 -350 0 0 {name=l_Nmirror_b lab=vss}
T {16 fins: low Vgs for headroom} 1860 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2100 -350 0 0 {name=Nmirror_out model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2120 -380 0 0 {name=l_Nmirror_out_d lab=drive}
C {lab_pin.sym} 2080 -350 0 0 {name=l_Nmirror_out_g lab=mirror}
C {lab_pin.sym} 2120 -320 0 0 {name=l_Nmirror_out_s lab=vss}
C {lab_pin.sym} 2120 -350 0 0 {name=l_Nmirror_out_b lab=vss}
T {16 fins: matches Nmirror} 2060 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 -50 0 0 {name=Ndriver model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 1320 -80 0 0 {name=l_Ndriver_d lab=vtrip}
C {lab_pin.sym} 1280 -50 0 0 {name=l_Ndriver_g lab=drive}
C {lab_pin.sym} 1320 -20 0 0 {name=l_Ndriver_s lab=vss}
C {lab_pin.sym} 1320 -50 0 0 {name=l_Ndriver_b lab=vss}
T {96 fins: six mirrors, gm for the load} 1260 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -50 0 0 {name=Nsource model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1520 -80 0 0 {name=l_Nsource_d lab=vtrip}
C {lab_pin.sym} 1480 -50 0 0 {name=l_Nsource_g lab=ota_bias}
C {lab_pin.sym} 1520 -20 0 0 {name=l_Nsource_s lab=vdd}
C {lab_pin.sym} 1520 -50 0 0 {name=l_Nsource_b lab=vdd}
T {24 fins: 48 uA output stage} 1460 -10 0 0 0.15 0.15 {}
C {res.sym} 1700 -50 0 0 {name=Rzero value="\{1k*res_scale\}"}
C {lab_pin.sym} 1700 -80 0 0 {name=l_Rzero_p lab=drive}
C {lab_pin.sym} 1700 -20 0 0 {name=l_Rzero_m lab=comp}
T {zero near the output pole} 1660 -10 0 0 0.15 0.15 {}
C {capa.sym} 1900 -50 0 0 {name=Ccomp value="\{10f*cap_scale\}"}
C {lab_pin.sym} 1900 -80 0 0 {name=l_Ccomp_p lab=comp}
C {lab_pin.sym} 1900 -20 0 0 {name=l_Ccomp_m lab=vtrip}
T {Miller, 60 deg at ss} 1860 -10 0 0 0.15 0.15 {}
C {capa.sym} 1300 250 0 0 {name=Cw_vtrip_ref value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1300 220 0 0 {name=l_Cw_vtrip_ref_p lab=vtrip_ref}
C {lab_pin.sym} 1300 280 0 0 {name=l_Cw_vtrip_ref_m lab=vss}
C {capa.sym} 1500 250 0 0 {name=Cw_sense_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1500 220 0 0 {name=l_Cw_sense_source_p lab=sense_source}
C {lab_pin.sym} 1500 280 0 0 {name=l_Cw_sense_source_m lab=vss}
C {capa.sym} 1700 250 0 0 {name=Cw_sense_input value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1700 220 0 0 {name=l_Cw_sense_input_p lab=sense_input}
C {lab_pin.sym} 1700 280 0 0 {name=l_Cw_sense_input_m lab=vss}
C {capa.sym} 1900 250 0 0 {name=Cw_ota_bias value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1900 220 0 0 {name=l_Cw_ota_bias_p lab=ota_bias}
C {lab_pin.sym} 1900 280 0 0 {name=l_Cw_ota_bias_m lab=vss}
C {capa.sym} 2100 250 0 0 {name=Cw_tail value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 2100 220 0 0 {name=l_Cw_tail_p lab=tail}
C {lab_pin.sym} 2100 280 0 0 {name=l_Cw_tail_m lab=vss}
C {capa.sym} 2300 250 0 0 {name=Cw_mirror value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 2300 220 0 0 {name=l_Cw_mirror_p lab=mirror}
C {lab_pin.sym} 2300 280 0 0 {name=l_Cw_mirror_m lab=vss}
C {capa.sym} 2500 250 0 0 {name=Cw_drive value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 2500 220 0 0 {name=l_Cw_drive_p lab=drive}
C {lab_pin.sym} 2500 280 0 0 {name=l_Cw_drive_m lab=vss}
C {capa.sym} 2700 250 0 0 {name=Cw_comp value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 2700 220 0 0 {name=l_Cw_comp_p lab=comp}
C {lab_pin.sym} 2700 280 0 0 {name=l_Cw_comp_m lab=vss}
