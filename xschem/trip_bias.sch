v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nreplica carries one eighth of each comparator's trip current: the PTAT current less (35 - code) LSB} -700 -1200 0 0 0.2 0.2 {}
T {The PTAT current cancels the comparators' own trip slope of -0.314 mV/K; Rptat sets it} -700 -1170 0 0 0.2 0.2 {}
T {One LSB (58 nA here, 2.2 mV of trip point) is ref/Rflat/4 from the OTA loop, so it follows vdd} -700 -1140 0 0 0.2 0.2 {}
T {Each fin of Nsink_offset moves the trip point at every code by -2.2 mV; four put code 16 near -40 mV} -700 -1110 0 0 0.2 0.2 {}
T {vtrip settles in about 50 ns from power-up} -700 -1080 0 0 0.2 0.2 {}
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
C {res.sym} -700 -650 0 0 {name=Rdiv_top value="\{3.2meg*res_scale\}"}
C {lab_pin.sym} -700 -680 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -700 -620 0 0 {name=l42 lab=ref}
T {ref at 0.6 vdd} -740 -610 0 0 0.15 0.15 {}
C {res.sym} -500 -650 0 0 {name=Rdiv_bottom value="\{4.8meg*res_scale\}"}
C {lab_pin.sym} -500 -680 0 0 {name=l43 lab=ref}
C {lab_pin.sym} -500 -620 0 0 {name=l44 lab=vss}
C {devices/nfet.sym} -700 -350 0 0 {name=Nota_x0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -380 0 0 {name=l45 lab=ota_mirror}
C {lab_pin.sym} -720 -350 0 0 {name=l46 lab=x}
C {lab_pin.sym} -680 -320 0 0 {name=l47 lab=ota_tail}
C {lab_pin.sym} -680 -350 0 0 {name=l48 lab=vss}
T {1 fin: OTA input unit} -740 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 -350 0 0 {name=Nota_x1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -380 0 0 {name=l49 lab=ota_mirror}
C {lab_pin.sym} -520 -350 0 0 {name=l50 lab=x}
C {lab_pin.sym} -480 -320 0 0 {name=l51 lab=ota_tail}
C {lab_pin.sym} -480 -350 0 0 {name=l52 lab=vss}
T {1 fin: OTA input unit} -540 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 -350 0 0 {name=Nota_x2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -380 0 0 {name=l53 lab=ota_mirror}
C {lab_pin.sym} -320 -350 0 0 {name=l54 lab=x}
C {lab_pin.sym} -280 -320 0 0 {name=l55 lab=ota_tail}
C {lab_pin.sym} -280 -350 0 0 {name=l56 lab=vss}
T {1 fin: OTA input unit} -340 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -350 0 0 {name=Nota_x3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -380 0 0 {name=l57 lab=ota_mirror}
C {lab_pin.sym} -120 -350 0 0 {name=l58 lab=x}
C {lab_pin.sym} -80 -320 0 0 {name=l59 lab=ota_tail}
C {lab_pin.sym} -80 -350 0 0 {name=l60 lab=vss}
T {1 fin: OTA input unit} -140 -310 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 -50 0 0 {name=Nota_ref0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -80 0 0 {name=l61 lab=o1}
C {lab_pin.sym} -720 -50 0 0 {name=l62 lab=ref}
C {lab_pin.sym} -680 -20 0 0 {name=l63 lab=ota_tail}
C {lab_pin.sym} -680 -50 0 0 {name=l64 lab=vss}
T {1 fin: OTA input unit} -740 -10 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 -50 0 0 {name=Nota_ref1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -80 0 0 {name=l65 lab=o1}
C {lab_pin.sym} -520 -50 0 0 {name=l66 lab=ref}
C {lab_pin.sym} -480 -20 0 0 {name=l67 lab=ota_tail}
C {lab_pin.sym} -480 -50 0 0 {name=l68 lab=vss}
T {1 fin: OTA input unit} -540 -10 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 -50 0 0 {name=Nota_ref2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -80 0 0 {name=l69 lab=o1}
C {lab_pin.sym} -320 -50 0 0 {name=l70 lab=ref}
C {lab_pin.sym} -280 -20 0 0 {name=l71 lab=ota_tail}
C {lab_pin.sym} -280 -50 0 0 {name=l72 lab=vss}
T {1 fin: OTA input unit} -340 -10 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -50 0 0 {name=Nota_ref3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -80 0 0 {name=l73 lab=o1}
C {lab_pin.sym} -120 -50 0 0 {name=l74 lab=ref}
C {lab_pin.sym} -80 -20 0 0 {name=l75 lab=ota_tail}
C {lab_pin.sym} -80 -50 0 0 {name=l76 lab=vss}
T {1 fin: OTA input unit} -140 -10 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 250 0 0 {name=Nota_load_in model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 220 0 0 {name=l77 lab=ota_mirror}
C {lab_pin.sym} -720 250 0 0 {name=l78 lab=ota_mirror}
C {lab_pin.sym} -680 280 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -680 250 0 0 {name=l80 lab=vdd}
T {1 fin: OTA mirror} -740 290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 250 0 0 {name=Nota_load_out model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 220 0 0 {name=l81 lab=o1}
C {lab_pin.sym} -520 250 0 0 {name=l82 lab=ota_mirror}
C {lab_pin.sym} -480 280 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} -480 250 0 0 {name=l84 lab=vdd}
T {1 fin: OTA mirror} -540 290 0 0 0.15 0.15 {}
C {res.sym} -700 550 0 0 {name=Rota_tail value="\{1.6meg*res_scale\}"}
C {lab_pin.sym} -700 520 0 0 {name=l85 lab=ota_tail}
C {lab_pin.sym} -700 580 0 0 {name=l86 lab=vss}
T {about 0.15 uA} -740 590 0 0 0.15 0.15 {}
C {capa.sym} -700 850 0 0 {name=Ccomp value="\{10f*cap_scale\}"}
C {lab_pin.sym} -700 820 0 0 {name=l87 lab=o1}
C {lab_pin.sym} -700 880 0 0 {name=l88 lab=vdd}
T {dominant pole of the reference loop} -740 890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 1150 0 0 {name=Nflat model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} -680 1120 0 0 {name=l89 lab=x}
C {lab_pin.sym} -720 1150 0 0 {name=l90 lab=o1}
C {lab_pin.sym} -680 1180 0 0 {name=l91 lab=flat_source}
C {lab_pin.sym} -680 1150 0 0 {name=l92 lab=vdd}
T {4 fins: 4 LSB of flat current} -740 1190 0 0 0.15 0.15 {}
C {res.sym} -700 1450 0 0 {name=Rflat_deg value="\{430k*res_scale\}"}
C {lab_pin.sym} -700 1420 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -700 1480 0 0 {name=l94 lab=flat_source}
C {res.sym} -500 1450 0 0 {name=Rflat value="\{1.765meg*res_scale\}"}
C {lab_pin.sym} -500 1420 0 0 {name=l95 lab=x}
C {lab_pin.sym} -500 1480 0 0 {name=l96 lab=vss}
T {sets the LSB} -540 1490 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 1750 0 0 {name=Nflat_copy model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} -680 1720 0 0 {name=l97 lab=sink_ref}
C {lab_pin.sym} -720 1750 0 0 {name=l98 lab=o1}
C {lab_pin.sym} -680 1780 0 0 {name=l99 lab=flat_copy_source}
C {lab_pin.sym} -680 1750 0 0 {name=l100 lab=vdd}
T {4 fins: copy into the sink mirror} -740 1790 0 0 0.15 0.15 {}
C {res.sym} -700 2050 0 0 {name=Rflat_copy_deg value="\{430k*res_scale\}"}
C {lab_pin.sym} -700 2020 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -700 2080 0 0 {name=l102 lab=flat_copy_source}
C {devices/nfet.sym} -700 2350 0 0 {name=Nsink_ref model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} -680 2320 0 0 {name=l103 lab=sink_ref}
C {lab_pin.sym} -720 2350 0 0 {name=l104 lab=sink_ref}
C {lab_pin.sym} -680 2380 0 0 {name=l105 lab=sink_ref_source}
C {lab_pin.sym} -680 2350 0 0 {name=l106 lab=vss}
T {4 fins: sink mirror input} -740 2390 0 0 0.15 0.15 {}
C {res.sym} -700 2650 0 0 {name=Rsink_ref value="\{1.8meg/4*res_scale\}"}
C {lab_pin.sym} -700 2620 0 0 {name=l107 lab=sink_ref_source}
C {lab_pin.sym} -700 2680 0 0 {name=l108 lab=vss}
C {devices/nfet.sym} -700 2950 0 0 {name=Nsink0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2920 0 0 {name=l109 lab=sink0}
C {lab_pin.sym} -720 2950 0 0 {name=l110 lab=sink_ref}
C {lab_pin.sym} -680 2980 0 0 {name=l111 lab=sink_source0}
C {lab_pin.sym} -680 2950 0 0 {name=l112 lab=vss}
T {1 fin: bit 0, on while the bit is low} -740 2990 0 0 0.15 0.15 {}
C {res.sym} -500 2950 0 0 {name=Rsink0 value="\{1.8meg/1*res_scale\}"}
C {lab_pin.sym} -500 2920 0 0 {name=l113 lab=sink_source0}
C {lab_pin.sym} -500 2980 0 0 {name=l114 lab=vss}
C {devices/nfet.sym} -300 2950 0 0 {name=Nswitch0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 2920 0 0 {name=l115 lab=vtrip}
C {lab_pin.sym} -320 2950 0 0 {name=l116 lab=tcode0_b}
C {lab_pin.sym} -280 2980 0 0 {name=l117 lab=sink0}
C {lab_pin.sym} -280 2950 0 0 {name=l118 lab=vss}
T {1 fin: bit switch, equal drop on every bit} -340 2990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 3250 0 0 {name=Nsink1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -680 3220 0 0 {name=l119 lab=sink1}
C {lab_pin.sym} -720 3250 0 0 {name=l120 lab=sink_ref}
C {lab_pin.sym} -680 3280 0 0 {name=l121 lab=sink_source1}
C {lab_pin.sym} -680 3250 0 0 {name=l122 lab=vss}
T {2 fins: bit 1, on while the bit is low} -740 3290 0 0 0.15 0.15 {}
C {res.sym} -500 3250 0 0 {name=Rsink1 value="\{1.8meg/2*res_scale\}"}
C {lab_pin.sym} -500 3220 0 0 {name=l123 lab=sink_source1}
C {lab_pin.sym} -500 3280 0 0 {name=l124 lab=vss}
C {devices/nfet.sym} -300 3250 0 0 {name=Nswitch1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 3220 0 0 {name=l125 lab=vtrip}
C {lab_pin.sym} -320 3250 0 0 {name=l126 lab=tcode1_b}
C {lab_pin.sym} -280 3280 0 0 {name=l127 lab=sink1}
C {lab_pin.sym} -280 3250 0 0 {name=l128 lab=vss}
T {2 fins: bit switch, equal drop on every bit} -340 3290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 3550 0 0 {name=Nsink2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} -680 3520 0 0 {name=l129 lab=sink2}
C {lab_pin.sym} -720 3550 0 0 {name=l130 lab=sink_ref}
C {lab_pin.sym} -680 3580 0 0 {name=l131 lab=sink_source2}
C {lab_pin.sym} -680 3550 0 0 {name=l132 lab=vss}
T {4 fins: bit 2, on while the bit is low} -740 3590 0 0 0.15 0.15 {}
C {res.sym} -500 3550 0 0 {name=Rsink2 value="\{1.8meg/4*res_scale\}"}
C {lab_pin.sym} -500 3520 0 0 {name=l133 lab=sink_source2}
C {lab_pin.sym} -500 3580 0 0 {name=l134 lab=vss}
C {devices/nfet.sym} -300 3550 0 0 {name=Nswitch2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} -280 3520 0 0 {name=l135 lab=vtrip}
C {lab_pin.sym} -320 3550 0 0 {name=l136 lab=tcode2_b}
C {lab_pin.sym} -280 3580 0 0 {name=l137 lab=sink2}
C {lab_pin.sym} -280 3550 0 0 {name=l138 lab=vss}
T {4 fins: bit switch, equal drop on every bit} -340 3590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 3850 0 0 {name=Nsink3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} -680 3820 0 0 {name=l139 lab=sink3}
C {lab_pin.sym} -720 3850 0 0 {name=l140 lab=sink_ref}
C {lab_pin.sym} -680 3880 0 0 {name=l141 lab=sink_source3}
C {lab_pin.sym} -680 3850 0 0 {name=l142 lab=vss}
T {8 fins: bit 3, on while the bit is low} -740 3890 0 0 0.15 0.15 {}
C {res.sym} -500 3850 0 0 {name=Rsink3 value="\{1.8meg/8*res_scale\}"}
C {lab_pin.sym} -500 3820 0 0 {name=l143 lab=sink_source3}
C {lab_pin.sym} -500 3880 0 0 {name=l144 lab=vss}
C {devices/nfet.sym} -300 3850 0 0 {name=Nswitch3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} -280 3820 0 0 {name=l145 lab=vtrip}
C {lab_pin.sym} -320 3850 0 0 {name=l146 lab=tcode3_b}
C {lab_pin.sym} -280 3880 0 0 {name=l147 lab=sink3}
C {lab_pin.sym} -280 3850 0 0 {name=l148 lab=vss}
T {8 fins: bit switch, equal drop on every bit} -340 3890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 4150 0 0 {name=Nsink4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -680 4120 0 0 {name=l149 lab=sink4}
C {lab_pin.sym} -720 4150 0 0 {name=l150 lab=sink_ref}
C {lab_pin.sym} -680 4180 0 0 {name=l151 lab=sink_source4}
C {lab_pin.sym} -680 4150 0 0 {name=l152 lab=vss}
T {16 fins: bit 4, on while the bit is low} -740 4190 0 0 0.15 0.15 {}
C {res.sym} -500 4150 0 0 {name=Rsink4 value="\{1.8meg/16*res_scale\}"}
C {lab_pin.sym} -500 4120 0 0 {name=l153 lab=sink_source4}
C {lab_pin.sym} -500 4180 0 0 {name=l154 lab=vss}
C {devices/nfet.sym} -300 4150 0 0 {name=Nswitch4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -280 4120 0 0 {name=l155 lab=vtrip}
C {lab_pin.sym} -320 4150 0 0 {name=l156 lab=tcode4_b}
C {lab_pin.sym} -280 4180 0 0 {name=l157 lab=sink4}
C {lab_pin.sym} -280 4150 0 0 {name=l158 lab=vss}
T {16 fins: bit switch, equal drop on every bit} -340 4190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 4450 0 0 {name=Nsink_offset model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} -680 4420 0 0 {name=l159 lab=vtrip}
C {lab_pin.sym} -720 4450 0 0 {name=l160 lab=sink_ref}
C {lab_pin.sym} -680 4480 0 0 {name=l161 lab=sink_offset_source}
C {lab_pin.sym} -680 4450 0 0 {name=l162 lab=vss}
T {5 fins: places code 16 near -40 mV} -740 4490 0 0 0.15 0.15 {}
C {res.sym} -500 4450 0 0 {name=Rsink_offset value="\{1.8meg/5*res_scale\}"}
C {lab_pin.sym} -500 4420 0 0 {name=l163 lab=sink_offset_source}
C {lab_pin.sym} -500 4480 0 0 {name=l164 lab=vss}
C {devices/nfet.sym} -700 4750 0 0 {name=Nptat_a0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 4720 0 0 {name=l165 lab=ptat_a}
C {lab_pin.sym} -720 4750 0 0 {name=l166 lab=ptat_a}
C {lab_pin.sym} -680 4780 0 0 {name=l167 lab=vss}
C {lab_pin.sym} -680 4750 0 0 {name=l168 lab=vss}
T {1 fin: PTAT dense side} -740 4790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 4750 0 0 {name=Nptat_a1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 4720 0 0 {name=l169 lab=ptat_a}
C {lab_pin.sym} -520 4750 0 0 {name=l170 lab=ptat_a}
C {lab_pin.sym} -480 4780 0 0 {name=l171 lab=vss}
C {lab_pin.sym} -480 4750 0 0 {name=l172 lab=vss}
T {1 fin: PTAT dense side} -540 4790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 4750 0 0 {name=Nptat_a2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 4720 0 0 {name=l173 lab=ptat_a}
C {lab_pin.sym} -320 4750 0 0 {name=l174 lab=ptat_a}
C {lab_pin.sym} -280 4780 0 0 {name=l175 lab=vss}
C {lab_pin.sym} -280 4750 0 0 {name=l176 lab=vss}
T {1 fin: PTAT dense side} -340 4790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 4750 0 0 {name=Nptat_a3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 4720 0 0 {name=l177 lab=ptat_a}
C {lab_pin.sym} -120 4750 0 0 {name=l178 lab=ptat_a}
C {lab_pin.sym} -80 4780 0 0 {name=l179 lab=vss}
C {lab_pin.sym} -80 4750 0 0 {name=l180 lab=vss}
T {1 fin: PTAT dense side} -140 4790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 5050 0 0 {name=Nptat_b0 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -680 5020 0 0 {name=l181 lab=ptat_b}
C {lab_pin.sym} -720 5050 0 0 {name=l182 lab=ptat_a}
C {lab_pin.sym} -680 5080 0 0 {name=l183 lab=ptat_r}
C {lab_pin.sym} -680 5050 0 0 {name=l184 lab=vss}
T {16 fins: PTAT sparse side} -740 5090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 5050 0 0 {name=Nptat_b1 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -480 5020 0 0 {name=l185 lab=ptat_b}
C {lab_pin.sym} -520 5050 0 0 {name=l186 lab=ptat_a}
C {lab_pin.sym} -480 5080 0 0 {name=l187 lab=ptat_r}
C {lab_pin.sym} -480 5050 0 0 {name=l188 lab=vss}
T {16 fins: PTAT sparse side} -540 5090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 5050 0 0 {name=Nptat_b2 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -280 5020 0 0 {name=l189 lab=ptat_b}
C {lab_pin.sym} -320 5050 0 0 {name=l190 lab=ptat_a}
C {lab_pin.sym} -280 5080 0 0 {name=l191 lab=ptat_r}
C {lab_pin.sym} -280 5050 0 0 {name=l192 lab=vss}
T {16 fins: PTAT sparse side} -340 5090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 5050 0 0 {name=Nptat_b3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -80 5020 0 0 {name=l193 lab=ptat_b}
C {lab_pin.sym} -120 5050 0 0 {name=l194 lab=ptat_a}
C {lab_pin.sym} -80 5080 0 0 {name=l195 lab=ptat_r}
C {lab_pin.sym} -80 5050 0 0 {name=l196 lab=vss}
T {16 fins: PTAT sparse side} -140 5090 0 0 0.15 0.15 {}
C {res.sym} -700 5350 0 0 {name=Rptat value="\{280k*res_scale\}"}
C {lab_pin.sym} -700 5320 0 0 {name=l197 lab=ptat_r}
C {lab_pin.sym} -700 5380 0 0 {name=l198 lab=vss}
T {PTAT slope, 32 x Rpin} -740 5390 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 5650 0 0 {name=Nptat_mirror_b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 5620 0 0 {name=l199 lab=ptat_b}
C {lab_pin.sym} -720 5650 0 0 {name=l200 lab=ptat_b}
C {lab_pin.sym} -680 5680 0 0 {name=l201 lab=ptat_source_b}
C {lab_pin.sym} -680 5650 0 0 {name=l202 lab=vdd}
T {1 fin: core mirror} -740 5690 0 0 0.15 0.15 {}
C {res.sym} -500 5650 0 0 {name=Rptat_deg_b value="\{170k*res_scale\}"}
C {lab_pin.sym} -500 5620 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} -500 5680 0 0 {name=l204 lab=ptat_source_b}
C {devices/pfet.sym} -300 5650 0 0 {name=Nptat_mirror_a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 5620 0 0 {name=l205 lab=ptat_a}
C {lab_pin.sym} -320 5650 0 0 {name=l206 lab=ptat_b}
C {lab_pin.sym} -280 5680 0 0 {name=l207 lab=ptat_source_a}
C {lab_pin.sym} -280 5650 0 0 {name=l208 lab=vdd}
T {1 fin: core mirror} -340 5690 0 0 0.15 0.15 {}
C {res.sym} -100 5650 0 0 {name=Rptat_deg_a value="\{170k*res_scale\}"}
C {lab_pin.sym} -100 5620 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -100 5680 0 0 {name=l210 lab=ptat_source_a}
C {devices/pfet.sym} -700 5950 0 0 {name=Nptat_out model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} -680 5920 0 0 {name=l211 lab=vtrip}
C {lab_pin.sym} -720 5950 0 0 {name=l212 lab=ptat_b}
C {lab_pin.sym} -680 5980 0 0 {name=l213 lab=ptat_source_out}
C {lab_pin.sym} -680 5950 0 0 {name=l214 lab=vdd}
T {8 fins: PTAT into vtrip} -740 5990 0 0 0.15 0.15 {}
C {res.sym} -500 5950 0 0 {name=Rptat_deg_out value="\{21.25k*res_scale\}"}
C {lab_pin.sym} -500 5920 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} -500 5980 0 0 {name=l216 lab=ptat_source_out}
C {res.sym} -700 6250 0 0 {name=Rstart value="\{50meg*res_scale\}"}
C {lab_pin.sym} -700 6220 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -700 6280 0 0 {name=l218 lab=ptat_a}
T {start-up leak} -740 6290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 6550 0 0 {name=Nreplica model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 6520 0 0 {name=l219 lab=vtrip}
C {lab_pin.sym} -720 6550 0 0 {name=l220 lab=vtrip}
C {lab_pin.sym} -680 6580 0 0 {name=l221 lab=replica_source}
C {lab_pin.sym} -680 6550 0 0 {name=l222 lab=vss}
T {1 fin: one eighth of a comparator's trip units} -740 6590 0 0 0.15 0.15 {}
C {res.sym} -500 6550 0 0 {name=Rreplica value="\{8*6k*res_scale\}"}
C {lab_pin.sym} -500 6520 0 0 {name=l223 lab=replica_source}
C {lab_pin.sym} -500 6580 0 0 {name=l224 lab=vss}
T {8 x Rtrip} -540 6590 0 0 0.15 0.15 {}
C {capa.sym} -700 6850 0 0 {name=Cdecap value="\{30f*cap_scale\}"}
C {lab_pin.sym} -700 6820 0 0 {name=l225 lab=vtrip}
C {lab_pin.sym} -700 6880 0 0 {name=l226 lab=vss}
T {holds vtrip against pin kickback} -740 6890 0 0 0.15 0.15 {}
C {capa.sym} -700 7150 0 0 {name=Cw_ref value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 7120 0 0 {name=l227 lab=ref}
C {lab_pin.sym} -700 7180 0 0 {name=l228 lab=vss}
C {capa.sym} -500 7150 0 0 {name=Cw_x value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 7120 0 0 {name=l229 lab=x}
C {lab_pin.sym} -500 7180 0 0 {name=l230 lab=vss}
C {capa.sym} -300 7150 0 0 {name=Cw_o1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 7120 0 0 {name=l231 lab=o1}
C {lab_pin.sym} -300 7180 0 0 {name=l232 lab=vss}
C {capa.sym} -100 7150 0 0 {name=Cw_ota_mirror value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 7120 0 0 {name=l233 lab=ota_mirror}
C {lab_pin.sym} -100 7180 0 0 {name=l234 lab=vss}
C {capa.sym} 100 7150 0 0 {name=Cw_ota_tail value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 7120 0 0 {name=l235 lab=ota_tail}
C {lab_pin.sym} 100 7180 0 0 {name=l236 lab=vss}
C {capa.sym} 300 7150 0 0 {name=Cw_flat_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 7120 0 0 {name=l237 lab=flat_source}
C {lab_pin.sym} 300 7180 0 0 {name=l238 lab=vss}
C {capa.sym} 500 7150 0 0 {name=Cw_flat_copy_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 7120 0 0 {name=l239 lab=flat_copy_source}
C {lab_pin.sym} 500 7180 0 0 {name=l240 lab=vss}
C {capa.sym} 700 7150 0 0 {name=Cw_sink_ref value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 7120 0 0 {name=l241 lab=sink_ref}
C {lab_pin.sym} 700 7180 0 0 {name=l242 lab=vss}
C {capa.sym} 900 7150 0 0 {name=Cw_sink_ref_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 7120 0 0 {name=l243 lab=sink_ref_source}
C {lab_pin.sym} 900 7180 0 0 {name=l244 lab=vss}
C {capa.sym} 1100 7150 0 0 {name=Cw_sink_offset_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 7120 0 0 {name=l245 lab=sink_offset_source}
C {lab_pin.sym} 1100 7180 0 0 {name=l246 lab=vss}
C {capa.sym} -700 7450 0 0 {name=Cw_ptat_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 7420 0 0 {name=l247 lab=ptat_a}
C {lab_pin.sym} -700 7480 0 0 {name=l248 lab=vss}
C {capa.sym} -500 7450 0 0 {name=Cw_ptat_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 7420 0 0 {name=l249 lab=ptat_b}
C {lab_pin.sym} -500 7480 0 0 {name=l250 lab=vss}
C {capa.sym} -300 7450 0 0 {name=Cw_ptat_r value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 7420 0 0 {name=l251 lab=ptat_r}
C {lab_pin.sym} -300 7480 0 0 {name=l252 lab=vss}
C {capa.sym} -100 7450 0 0 {name=Cw_ptat_source_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 7420 0 0 {name=l253 lab=ptat_source_a}
C {lab_pin.sym} -100 7480 0 0 {name=l254 lab=vss}
C {capa.sym} 100 7450 0 0 {name=Cw_ptat_source_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 7420 0 0 {name=l255 lab=ptat_source_b}
C {lab_pin.sym} 100 7480 0 0 {name=l256 lab=vss}
C {capa.sym} 300 7450 0 0 {name=Cw_ptat_source_out value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 7420 0 0 {name=l257 lab=ptat_source_out}
C {lab_pin.sym} 300 7480 0 0 {name=l258 lab=vss}
C {capa.sym} 500 7450 0 0 {name=Cw_replica_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 7420 0 0 {name=l259 lab=replica_source}
C {lab_pin.sym} 500 7480 0 0 {name=l260 lab=vss}
C {capa.sym} 700 7450 0 0 {name=Cw_vtrip value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 7420 0 0 {name=l261 lab=vtrip}
C {lab_pin.sym} 700 7480 0 0 {name=l262 lab=vss}
C {capa.sym} 900 7450 0 0 {name=Cw_sink0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 7420 0 0 {name=l263 lab=sink0}
C {lab_pin.sym} 900 7480 0 0 {name=l264 lab=vss}
C {capa.sym} 1100 7450 0 0 {name=Cw_sink1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 7420 0 0 {name=l265 lab=sink1}
C {lab_pin.sym} 1100 7480 0 0 {name=l266 lab=vss}
C {capa.sym} -700 7750 0 0 {name=Cw_sink2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 7720 0 0 {name=l267 lab=sink2}
C {lab_pin.sym} -700 7780 0 0 {name=l268 lab=vss}
C {capa.sym} -500 7750 0 0 {name=Cw_sink3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 7720 0 0 {name=l269 lab=sink3}
C {lab_pin.sym} -500 7780 0 0 {name=l270 lab=vss}
C {capa.sym} -300 7750 0 0 {name=Cw_sink4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 7720 0 0 {name=l271 lab=sink4}
C {lab_pin.sym} -300 7780 0 0 {name=l272 lab=vss}
C {capa.sym} -100 7750 0 0 {name=Cw_sink_source0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 7720 0 0 {name=l273 lab=sink_source0}
C {lab_pin.sym} -100 7780 0 0 {name=l274 lab=vss}
C {capa.sym} 100 7750 0 0 {name=Cw_sink_source1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 7720 0 0 {name=l275 lab=sink_source1}
C {lab_pin.sym} 100 7780 0 0 {name=l276 lab=vss}
C {capa.sym} 300 7750 0 0 {name=Cw_sink_source2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 7720 0 0 {name=l277 lab=sink_source2}
C {lab_pin.sym} 300 7780 0 0 {name=l278 lab=vss}
C {capa.sym} 500 7750 0 0 {name=Cw_sink_source3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 7720 0 0 {name=l279 lab=sink_source3}
C {lab_pin.sym} 500 7780 0 0 {name=l280 lab=vss}
C {capa.sym} 700 7750 0 0 {name=Cw_sink_source4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 7720 0 0 {name=l281 lab=sink_source4}
C {lab_pin.sym} 700 7780 0 0 {name=l282 lab=vss}
C {capa.sym} 900 7750 0 0 {name=Cw_tcode0_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 7720 0 0 {name=l283 lab=tcode0_b}
C {lab_pin.sym} 900 7780 0 0 {name=l284 lab=vss}
C {capa.sym} 1100 7750 0 0 {name=Cw_tcode1_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 7720 0 0 {name=l285 lab=tcode1_b}
C {lab_pin.sym} 1100 7780 0 0 {name=l286 lab=vss}
C {capa.sym} -700 8050 0 0 {name=Cw_tcode2_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 8020 0 0 {name=l287 lab=tcode2_b}
C {lab_pin.sym} -700 8080 0 0 {name=l288 lab=vss}
C {capa.sym} -500 8050 0 0 {name=Cw_tcode3_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 8020 0 0 {name=l289 lab=tcode3_b}
C {lab_pin.sym} -500 8080 0 0 {name=l290 lab=vss}
C {capa.sym} -300 8050 0 0 {name=Cw_tcode4_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 8020 0 0 {name=l291 lab=tcode4_b}
C {lab_pin.sym} -300 8080 0 0 {name=l292 lab=vss}
