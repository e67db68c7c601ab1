v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second cut: resistor-loaded input pair, a peaking pair, a mirror stage, two inverters, the gate NAND and the matched delay} -700 -1260 0 0 0.2 0.2 {}
T {Equal input arrays: with no trip current the trip point is within about 10 mV of the strobe level} -700 -1230 0 0 0.2 0.2 {}
T {The trip units sink four times trip_bias's replica current from strobe_filtered through Rlp, which lowers the trip point: about 3 mV a code} -700 -1200 0 0 0.2 0.2 {}
T {Code 16 puts the trip point near -46 mV of pin less strobe at ss, -51 mV at tt and -52 mV at ff} -700 -1170 0 0 0.2 0.2 {}
T {Rdeg and Cdeg peak the second pair above its zero, so a lone UI after a long run moves out at ss with no overdrive} -700 -1140 0 0 0.2 0.2 {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=pin}
C {ipin.sym} -900 -640 0 0 {name=p2 lab=strobe}
C {ipin.sym} -900 -580 0 0 {name=p3 lab=gate}
C {ipin.sym} -900 -520 0 0 {name=p4 lab=vtrip}
C {opin.sym} -900 -460 0 0 {name=p5 lab=out}
C {ipin.sym} -900 -430 0 0 {name=p8 lab=boost}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -340 0 0 {name=p7 lab=vss}
C {res.sym} -700 -950 0 0 {name=Rlp value="\{10k*res_scale\}"}
C {lab_pin.sym} -700 -980 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} -700 -920 0 0 {name=l2 lab=strobe_filtered}
T {70 ps with gates} -740 -910 0 0 0.15 0.15 {}
C {capa.sym} -700 -650 0 0 {name=Clp value="\{6.5f*cap_scale\}"}
C {lab_pin.sym} -700 -680 0 0 {name=l3 lab=strobe_filtered}
C {lab_pin.sym} -700 -620 0 0 {name=l4 lab=boost}
T {70 ps with gates, to the equaliser's drive} -740 -610 0 0 0.15 0.15 {}
C {capa.sym} -700 -350 0 0 {name=Cw_strobe_filtered value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 -380 0 0 {name=l5 lab=strobe_filtered}
C {lab_pin.sym} -700 -320 0 0 {name=l6 lab=vss}
T {wire} -740 -310 0 0 0.15 0.15 {}
C {capa.sym} -500 -350 0 0 {name=Cw_trip_drain value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 -380 0 0 {name=l7 lab=trip_drain}
C {lab_pin.sym} -500 -320 0 0 {name=l8 lab=vss}
T {wire} -540 -310 0 0 0.15 0.15 {}
C {capa.sym} -300 -350 0 0 {name=Cw_trip_source value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 -380 0 0 {name=l9 lab=trip_source}
C {lab_pin.sym} -300 -320 0 0 {name=l10 lab=vss}
T {wire} -340 -310 0 0 0.15 0.15 {}
C {capa.sym} -100 -350 0 0 {name=Cw_tail value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 -380 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -100 -320 0 0 {name=l12 lab=vss}
T {wire} -140 -310 0 0 0.15 0.15 {}
C {capa.sym} 100 -350 0 0 {name=Cw_amp value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 -380 0 0 {name=l13 lab=amp}
C {lab_pin.sym} 100 -320 0 0 {name=l14 lab=vss}
T {wire} 60 -310 0 0 0.15 0.15 {}
C {capa.sym} 300 -350 0 0 {name=Cw_amp_strobe value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 -380 0 0 {name=l15 lab=amp_strobe}
C {lab_pin.sym} 300 -320 0 0 {name=l16 lab=vss}
T {wire} 260 -310 0 0 0.15 0.15 {}
C {capa.sym} 500 -350 0 0 {name=Cw_tail_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 -380 0 0 {name=l17 lab=tail_b}
C {lab_pin.sym} 500 -320 0 0 {name=l18 lab=vss}
T {wire} 460 -310 0 0 0.15 0.15 {}
C {capa.sym} 700 -350 0 0 {name=Cw_tail_bs value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 -380 0 0 {name=l19 lab=tail_bs}
C {lab_pin.sym} 700 -320 0 0 {name=l20 lab=vss}
T {wire} 660 -310 0 0 0.15 0.15 {}
C {capa.sym} 900 -350 0 0 {name=Cw_peak value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 900 -380 0 0 {name=l21 lab=peak}
C {lab_pin.sym} 900 -320 0 0 {name=l22 lab=vss}
T {wire} 860 -310 0 0 0.15 0.15 {}
C {capa.sym} 1100 -350 0 0 {name=Cw_peak_strobe value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 -380 0 0 {name=l23 lab=peak_strobe}
C {lab_pin.sym} 1100 -320 0 0 {name=l24 lab=vss}
T {wire} 1060 -310 0 0 0.15 0.15 {}
C {capa.sym} -700 -50 0 0 {name=Cw_mirror value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -700 -80 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} -700 -20 0 0 {name=l26 lab=vss}
T {wire} -740 -10 0 0 0.15 0.15 {}
C {capa.sym} -500 -50 0 0 {name=Cw_amp2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -500 -80 0 0 {name=l27 lab=amp2}
C {lab_pin.sym} -500 -20 0 0 {name=l28 lab=vss}
T {wire} -540 -10 0 0 0.15 0.15 {}
C {capa.sym} -300 -50 0 0 {name=Cw_tail2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 -80 0 0 {name=l29 lab=tail2}
C {lab_pin.sym} -300 -20 0 0 {name=l30 lab=vss}
T {wire} -340 -10 0 0 0.15 0.15 {}
C {capa.sym} -100 -50 0 0 {name=Cw_inv1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 -80 0 0 {name=l31 lab=inv1}
C {lab_pin.sym} -100 -20 0 0 {name=l32 lab=vss}
T {wire} -140 -10 0 0 0.15 0.15 {}
C {capa.sym} 100 -50 0 0 {name=Cw_inv2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 -80 0 0 {name=l33 lab=inv2}
C {lab_pin.sym} 100 -20 0 0 {name=l34 lab=vss}
T {wire} 60 -10 0 0 0.15 0.15 {}
C {capa.sym} 300 -50 0 0 {name=Cw_nand value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=nand}
C {lab_pin.sym} 300 -20 0 0 {name=l36 lab=vss}
T {wire} 260 -10 0 0 0.15 0.15 {}
C {capa.sym} 500 -50 0 0 {name=Cw_nand_stack value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 -80 0 0 {name=l37 lab=nand_stack}
C {lab_pin.sym} 500 -20 0 0 {name=l38 lab=vss}
T {wire} 460 -10 0 0 0.15 0.15 {}
C {capa.sym} 700 -50 0 0 {name=Cw_out value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 700 -80 0 0 {name=l39 lab=out}
C {lab_pin.sym} 700 -20 0 0 {name=l40 lab=vss}
T {wire} 660 -10 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 250 0 0 {name=Nin_pin0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 220 0 0 {name=l41 lab=amp}
C {lab_pin.sym} -720 250 0 0 {name=l42 lab=pin}
C {lab_pin.sym} -680 280 0 0 {name=l43 lab=tail}
C {lab_pin.sym} -680 250 0 0 {name=l44 lab=vss}
T {1 fin: pin unit} -740 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 250 0 0 {name=Nin_pin1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 220 0 0 {name=l45 lab=amp}
C {lab_pin.sym} -520 250 0 0 {name=l46 lab=pin}
C {lab_pin.sym} -480 280 0 0 {name=l47 lab=tail}
C {lab_pin.sym} -480 250 0 0 {name=l48 lab=vss}
T {1 fin: pin unit} -540 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 250 0 0 {name=Nin_pin2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 220 0 0 {name=l49 lab=amp}
C {lab_pin.sym} -320 250 0 0 {name=l50 lab=pin}
C {lab_pin.sym} -280 280 0 0 {name=l51 lab=tail}
C {lab_pin.sym} -280 250 0 0 {name=l52 lab=vss}
T {1 fin: pin unit} -340 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 250 0 0 {name=Nin_pin3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 220 0 0 {name=l53 lab=amp}
C {lab_pin.sym} -120 250 0 0 {name=l54 lab=pin}
C {lab_pin.sym} -80 280 0 0 {name=l55 lab=tail}
C {lab_pin.sym} -80 250 0 0 {name=l56 lab=vss}
T {1 fin: pin unit} -140 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 250 0 0 {name=Nin_pin4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 220 0 0 {name=l57 lab=amp}
C {lab_pin.sym} 80 250 0 0 {name=l58 lab=pin}
C {lab_pin.sym} 120 280 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 120 250 0 0 {name=l60 lab=vss}
T {1 fin: pin unit} 60 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 250 0 0 {name=Nin_pin5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 220 0 0 {name=l61 lab=amp}
C {lab_pin.sym} 280 250 0 0 {name=l62 lab=pin}
C {lab_pin.sym} 320 280 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 320 250 0 0 {name=l64 lab=vss}
T {1 fin: pin unit} 260 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 250 0 0 {name=Nin_pin6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 220 0 0 {name=l65 lab=amp}
C {lab_pin.sym} 480 250 0 0 {name=l66 lab=pin}
C {lab_pin.sym} 520 280 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 520 250 0 0 {name=l68 lab=vss}
T {1 fin: pin unit} 460 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 250 0 0 {name=Nin_pin7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 220 0 0 {name=l69 lab=amp}
C {lab_pin.sym} 680 250 0 0 {name=l70 lab=pin}
C {lab_pin.sym} 720 280 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 720 250 0 0 {name=l72 lab=vss}
T {1 fin: pin unit} 660 290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 550 0 0 {name=Nin_strobe0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 520 0 0 {name=l73 lab=amp_strobe}
C {lab_pin.sym} -720 550 0 0 {name=l74 lab=strobe_filtered}
C {lab_pin.sym} -680 580 0 0 {name=l75 lab=tail}
C {lab_pin.sym} -680 550 0 0 {name=l76 lab=vss}
T {1 fin: strobe unit} -740 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 550 0 0 {name=Nin_strobe1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 520 0 0 {name=l77 lab=amp_strobe}
C {lab_pin.sym} -520 550 0 0 {name=l78 lab=strobe_filtered}
C {lab_pin.sym} -480 580 0 0 {name=l79 lab=tail}
C {lab_pin.sym} -480 550 0 0 {name=l80 lab=vss}
T {1 fin: strobe unit} -540 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 550 0 0 {name=Nin_strobe2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 520 0 0 {name=l81 lab=amp_strobe}
C {lab_pin.sym} -320 550 0 0 {name=l82 lab=strobe_filtered}
C {lab_pin.sym} -280 580 0 0 {name=l83 lab=tail}
C {lab_pin.sym} -280 550 0 0 {name=l84 lab=vss}
T {1 fin: strobe unit} -340 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 550 0 0 {name=Nin_strobe3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 520 0 0 {name=l85 lab=amp_strobe}
C {lab_pin.sym} -120 550 0 0 {name=l86 lab=strobe_filtered}
C {lab_pin.sym} -80 580 0 0 {name=l87 lab=tail}
C {lab_pin.sym} -80 550 0 0 {name=l88 lab=vss}
T {1 fin: strobe unit} -140 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 550 0 0 {name=Nin_strobe4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 520 0 0 {name=l89 lab=amp_strobe}
C {lab_pin.sym} 80 550 0 0 {name=l90 lab=strobe_filtered}
C {lab_pin.sym} 120 580 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 120 550 0 0 {name=l92 lab=vss}
T {1 fin: strobe unit} 60 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 550 0 0 {name=Nin_strobe5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 520 0 0 {name=l93 lab=amp_strobe}
C {lab_pin.sym} 280 550 0 0 {name=l94 lab=strobe_filtered}
C {lab_pin.sym} 320 580 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 320 550 0 0 {name=l96 lab=vss}
T {1 fin: strobe unit} 260 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} 500 550 0 0 {name=Nin_strobe6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 520 0 0 {name=l97 lab=amp_strobe}
C {lab_pin.sym} 480 550 0 0 {name=l98 lab=strobe_filtered}
C {lab_pin.sym} 520 580 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 520 550 0 0 {name=l100 lab=vss}
T {1 fin: strobe unit} 460 590 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 550 0 0 {name=Nin_strobe7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 720 520 0 0 {name=l101 lab=amp_strobe}
C {lab_pin.sym} 680 550 0 0 {name=l102 lab=strobe_filtered}
C {lab_pin.sym} 720 580 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 720 550 0 0 {name=l104 lab=vss}
T {1 fin: strobe unit} 660 590 0 0 0.15 0.15 {}
C {res.sym} -700 850 0 0 {name=Rload_pin value="\{6k*res_scale\}"}
C {lab_pin.sym} -700 820 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -700 880 0 0 {name=l106 lab=amp}
T {drops 0.14 V at ss} -740 890 0 0 0.15 0.15 {}
C {res.sym} -500 850 0 0 {name=Rload_strobe value="\{6k*res_scale\}"}
C {lab_pin.sym} -500 820 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -500 880 0 0 {name=l108 lab=amp_strobe}
T {equal to Rload_pin} -540 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 850 0 0 {name=Ntail model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 820 0 0 {name=l109 lab=tail}
C {lab_pin.sym} -320 850 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -280 880 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -280 850 0 0 {name=l112 lab=vss}
T {2 fins, gate at vdd: 39 uA at ss} -340 890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 1150 0 0 {name=Ncascode0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1120 0 0 {name=l113 lab=strobe_filtered}
C {lab_pin.sym} -720 1150 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} -680 1180 0 0 {name=l115 lab=trip_drain}
C {lab_pin.sym} -680 1150 0 0 {name=l116 lab=vss}
T {1 fin: keeps strobe swing off vtrip} -740 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 1150 0 0 {name=Ncascode1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 1120 0 0 {name=l117 lab=strobe_filtered}
C {lab_pin.sym} -520 1150 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} -480 1180 0 0 {name=l119 lab=trip_drain}
C {lab_pin.sym} -480 1150 0 0 {name=l120 lab=vss}
T {1 fin: keeps strobe swing off vtrip} -540 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 1150 0 0 {name=Ncascode2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 1120 0 0 {name=l121 lab=strobe_filtered}
C {lab_pin.sym} -320 1150 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -280 1180 0 0 {name=l123 lab=trip_drain}
C {lab_pin.sym} -280 1150 0 0 {name=l124 lab=vss}
T {1 fin: keeps strobe swing off vtrip} -340 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 1150 0 0 {name=Ncascode3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 1120 0 0 {name=l125 lab=strobe_filtered}
C {lab_pin.sym} -120 1150 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} -80 1180 0 0 {name=l127 lab=trip_drain}
C {lab_pin.sym} -80 1150 0 0 {name=l128 lab=vss}
T {1 fin: keeps strobe swing off vtrip} -140 1190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 1450 0 0 {name=Ntrip0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1420 0 0 {name=l129 lab=trip_drain}
C {lab_pin.sym} -720 1450 0 0 {name=l130 lab=vtrip}
C {lab_pin.sym} -680 1480 0 0 {name=l131 lab=trip_source}
C {lab_pin.sym} -680 1450 0 0 {name=l132 lab=vss}
T {1 fin: mirror unit of trip_bias} -740 1490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 1450 0 0 {name=Ntrip1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 1420 0 0 {name=l133 lab=trip_drain}
C {lab_pin.sym} -520 1450 0 0 {name=l134 lab=vtrip}
C {lab_pin.sym} -480 1480 0 0 {name=l135 lab=trip_source}
C {lab_pin.sym} -480 1450 0 0 {name=l136 lab=vss}
T {1 fin: mirror unit of trip_bias} -540 1490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 1450 0 0 {name=Ntrip2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 1420 0 0 {name=l137 lab=trip_drain}
C {lab_pin.sym} -320 1450 0 0 {name=l138 lab=vtrip}
C {lab_pin.sym} -280 1480 0 0 {name=l139 lab=trip_source}
C {lab_pin.sym} -280 1450 0 0 {name=l140 lab=vss}
T {1 fin: mirror unit of trip_bias} -340 1490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 1450 0 0 {name=Ntrip3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 1420 0 0 {name=l141 lab=trip_drain}
C {lab_pin.sym} -120 1450 0 0 {name=l142 lab=vtrip}
C {lab_pin.sym} -80 1480 0 0 {name=l143 lab=trip_source}
C {lab_pin.sym} -80 1450 0 0 {name=l144 lab=vss}
T {1 fin: mirror unit of trip_bias} -140 1490 0 0 0.15 0.15 {}
C {res.sym} 100 1450 0 0 {name=Rtrip value="\{20k*res_scale\}"}
C {lab_pin.sym} 100 1420 0 0 {name=l145 lab=trip_source}
C {lab_pin.sym} 100 1480 0 0 {name=l146 lab=vss}
T {degenerates the four units as trip_bias's replica} 60 1490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 1750 0 0 {name=Npeak_a0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 1720 0 0 {name=l147 lab=peak}
C {lab_pin.sym} -720 1750 0 0 {name=l148 lab=amp}
C {lab_pin.sym} -680 1780 0 0 {name=l149 lab=tail_b}
C {lab_pin.sym} -680 1750 0 0 {name=l150 lab=vss}
T {1 fin: peaking unit} -740 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 1750 0 0 {name=Npeak_a1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 1720 0 0 {name=l151 lab=peak}
C {lab_pin.sym} -520 1750 0 0 {name=l152 lab=amp}
C {lab_pin.sym} -480 1780 0 0 {name=l153 lab=tail_b}
C {lab_pin.sym} -480 1750 0 0 {name=l154 lab=vss}
T {1 fin: peaking unit} -540 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 1750 0 0 {name=Npeak_a2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 1720 0 0 {name=l155 lab=peak}
C {lab_pin.sym} -320 1750 0 0 {name=l156 lab=amp}
C {lab_pin.sym} -280 1780 0 0 {name=l157 lab=tail_b}
C {lab_pin.sym} -280 1750 0 0 {name=l158 lab=vss}
T {1 fin: peaking unit} -340 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 1750 0 0 {name=Npeak_a3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 1720 0 0 {name=l159 lab=peak}
C {lab_pin.sym} -120 1750 0 0 {name=l160 lab=amp}
C {lab_pin.sym} -80 1780 0 0 {name=l161 lab=tail_b}
C {lab_pin.sym} -80 1750 0 0 {name=l162 lab=vss}
T {1 fin: peaking unit} -140 1790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 2050 0 0 {name=Npeak_b0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2020 0 0 {name=l163 lab=peak_strobe}
C {lab_pin.sym} -720 2050 0 0 {name=l164 lab=amp_strobe}
C {lab_pin.sym} -680 2080 0 0 {name=l165 lab=tail_bs}
C {lab_pin.sym} -680 2050 0 0 {name=l166 lab=vss}
T {1 fin: peaking unit} -740 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 2050 0 0 {name=Npeak_b1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2020 0 0 {name=l167 lab=peak_strobe}
C {lab_pin.sym} -520 2050 0 0 {name=l168 lab=amp_strobe}
C {lab_pin.sym} -480 2080 0 0 {name=l169 lab=tail_bs}
C {lab_pin.sym} -480 2050 0 0 {name=l170 lab=vss}
T {1 fin: peaking unit} -540 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 2050 0 0 {name=Npeak_b2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 2020 0 0 {name=l171 lab=peak_strobe}
C {lab_pin.sym} -320 2050 0 0 {name=l172 lab=amp_strobe}
C {lab_pin.sym} -280 2080 0 0 {name=l173 lab=tail_bs}
C {lab_pin.sym} -280 2050 0 0 {name=l174 lab=vss}
T {1 fin: peaking unit} -340 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 2050 0 0 {name=Npeak_b3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 2020 0 0 {name=l175 lab=peak_strobe}
C {lab_pin.sym} -120 2050 0 0 {name=l176 lab=amp_strobe}
C {lab_pin.sym} -80 2080 0 0 {name=l177 lab=tail_bs}
C {lab_pin.sym} -80 2050 0 0 {name=l178 lab=vss}
T {1 fin: peaking unit} -140 2090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 2350 0 0 {name=Npeak_tail_a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2320 0 0 {name=l179 lab=tail_b}
C {lab_pin.sym} -720 2350 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} -680 2380 0 0 {name=l181 lab=vss}
C {lab_pin.sym} -680 2350 0 0 {name=l182 lab=vss}
T {1 fin, gate at vdd: 20 uA at ss} -740 2390 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 2350 0 0 {name=Npeak_tail_b model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2320 0 0 {name=l183 lab=tail_bs}
C {lab_pin.sym} -520 2350 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} -480 2380 0 0 {name=l185 lab=vss}
C {lab_pin.sym} -480 2350 0 0 {name=l186 lab=vss}
T {1 fin, gate at vdd: 20 uA at ss} -540 2390 0 0 0.15 0.15 {}
C {res.sym} -300 2350 0 0 {name=Rdeg value="\{5k*res_scale\}"}
C {lab_pin.sym} -300 2320 0 0 {name=l187 lab=tail_b}
C {lab_pin.sym} -300 2380 0 0 {name=l188 lab=tail_bs}
T {peaking: a lone UI moves out at ss} -340 2390 0 0 0.15 0.15 {}
C {capa.sym} -100 2350 0 0 {name=Cdeg value="\{20f*cap_scale\}"}
C {lab_pin.sym} -100 2320 0 0 {name=l189 lab=tail_b}
C {lab_pin.sym} -100 2380 0 0 {name=l190 lab=tail_bs}
T {zero near 1.6 GHz at tt} -140 2390 0 0 0.15 0.15 {}
C {res.sym} 100 2350 0 0 {name=Rpeak value="\{6k*res_scale\}"}
C {lab_pin.sym} 100 2320 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 100 2380 0 0 {name=l192 lab=peak}
T {as Rload_pin} 60 2390 0 0 0.15 0.15 {}
C {res.sym} 300 2350 0 0 {name=Rpeak_strobe value="\{6k*res_scale\}"}
C {lab_pin.sym} 300 2320 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 300 2380 0 0 {name=l194 lab=peak_strobe}
T {as Rload_pin} 260 2390 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 2650 0 0 {name=Nmirror_in0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2620 0 0 {name=l195 lab=mirror}
C {lab_pin.sym} -720 2650 0 0 {name=l196 lab=peak_strobe}
C {lab_pin.sym} -680 2680 0 0 {name=l197 lab=tail2}
C {lab_pin.sym} -680 2650 0 0 {name=l198 lab=vss}
T {1 fin: mirror pair unit} -740 2690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 2650 0 0 {name=Nmirror_in1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2620 0 0 {name=l199 lab=mirror}
C {lab_pin.sym} -520 2650 0 0 {name=l200 lab=peak_strobe}
C {lab_pin.sym} -480 2680 0 0 {name=l201 lab=tail2}
C {lab_pin.sym} -480 2650 0 0 {name=l202 lab=vss}
T {1 fin: mirror pair unit} -540 2690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 2650 0 0 {name=Nmirror_in2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 2620 0 0 {name=l203 lab=mirror}
C {lab_pin.sym} -320 2650 0 0 {name=l204 lab=peak_strobe}
C {lab_pin.sym} -280 2680 0 0 {name=l205 lab=tail2}
C {lab_pin.sym} -280 2650 0 0 {name=l206 lab=vss}
T {1 fin: mirror pair unit} -340 2690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 2650 0 0 {name=Nmirror_in3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 2620 0 0 {name=l207 lab=mirror}
C {lab_pin.sym} -120 2650 0 0 {name=l208 lab=peak_strobe}
C {lab_pin.sym} -80 2680 0 0 {name=l209 lab=tail2}
C {lab_pin.sym} -80 2650 0 0 {name=l210 lab=vss}
T {1 fin: mirror pair unit} -140 2690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -700 2950 0 0 {name=Nmirror_out0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 2920 0 0 {name=l211 lab=amp2}
C {lab_pin.sym} -720 2950 0 0 {name=l212 lab=peak}
C {lab_pin.sym} -680 2980 0 0 {name=l213 lab=tail2}
C {lab_pin.sym} -680 2950 0 0 {name=l214 lab=vss}
T {1 fin: mirror pair unit} -740 2990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 2950 0 0 {name=Nmirror_out1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 2920 0 0 {name=l215 lab=amp2}
C {lab_pin.sym} -520 2950 0 0 {name=l216 lab=peak}
C {lab_pin.sym} -480 2980 0 0 {name=l217 lab=tail2}
C {lab_pin.sym} -480 2950 0 0 {name=l218 lab=vss}
T {1 fin: mirror pair unit} -540 2990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 2950 0 0 {name=Nmirror_out2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 2920 0 0 {name=l219 lab=amp2}
C {lab_pin.sym} -320 2950 0 0 {name=l220 lab=peak}
C {lab_pin.sym} -280 2980 0 0 {name=l221 lab=tail2}
C {lab_pin.sym} -280 2950 0 0 {name=l222 lab=vss}
T {1 fin: mirror pair unit} -340 2990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 2950 0 0 {name=Nmirror_out3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 2920 0 0 {name=l223 lab=amp2}
C {lab_pin.sym} -120 2950 0 0 {name=l224 lab=peak}
C {lab_pin.sym} -80 2980 0 0 {name=l225 lab=tail2}
C {lab_pin.sym} -80 2950 0 0 {name=l226 lab=vss}
T {1 fin: mirror pair unit} -140 2990 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 3250 0 0 {name=Nmirror_diode0 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -680 3220 0 0 {name=l227 lab=mirror}
C {lab_pin.sym} -720 3250 0 0 {name=l228 lab=mirror}
C {lab_pin.sym} -680 3280 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} -680 3250 0 0 {name=l230 lab=vdd}
T {2 fins: balance near inv1's threshold} -740 3290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 3250 0 0 {name=Nmirror_diode1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -480 3220 0 0 {name=l231 lab=mirror}
C {lab_pin.sym} -520 3250 0 0 {name=l232 lab=mirror}
C {lab_pin.sym} -480 3280 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} -480 3250 0 0 {name=l234 lab=vdd}
T {2 fins: balance near inv1's threshold} -540 3290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 3250 0 0 {name=Nmirror_diode2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 3220 0 0 {name=l235 lab=mirror}
C {lab_pin.sym} -320 3250 0 0 {name=l236 lab=mirror}
C {lab_pin.sym} -280 3280 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} -280 3250 0 0 {name=l238 lab=vdd}
T {2 fins: balance near inv1's threshold} -340 3290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 3250 0 0 {name=Nmirror_diode3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 3220 0 0 {name=l239 lab=mirror}
C {lab_pin.sym} -120 3250 0 0 {name=l240 lab=mirror}
C {lab_pin.sym} -80 3280 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -80 3250 0 0 {name=l242 lab=vdd}
T {2 fins: balance near inv1's threshold} -140 3290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 3550 0 0 {name=Nmirror_load0 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -680 3520 0 0 {name=l243 lab=amp2}
C {lab_pin.sym} -720 3550 0 0 {name=l244 lab=mirror}
C {lab_pin.sym} -680 3580 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -680 3550 0 0 {name=l246 lab=vdd}
T {2 fins: as the diode} -740 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 3550 0 0 {name=Nmirror_load1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -480 3520 0 0 {name=l247 lab=amp2}
C {lab_pin.sym} -520 3550 0 0 {name=l248 lab=mirror}
C {lab_pin.sym} -480 3580 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -480 3550 0 0 {name=l250 lab=vdd}
T {2 fins: as the diode} -540 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 3550 0 0 {name=Nmirror_load2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 3520 0 0 {name=l251 lab=amp2}
C {lab_pin.sym} -320 3550 0 0 {name=l252 lab=mirror}
C {lab_pin.sym} -280 3580 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} -280 3550 0 0 {name=l254 lab=vdd}
T {2 fins: as the diode} -340 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -100 3550 0 0 {name=Nmirror_load3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 3520 0 0 {name=l255 lab=amp2}
C {lab_pin.sym} -120 3550 0 0 {name=l256 lab=mirror}
C {lab_pin.sym} -80 3580 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} -80 3550 0 0 {name=l258 lab=vdd}
T {2 fins: as the diode} -140 3590 0 0 0.15 0.15 {}
C {devices/nfet.sym} 100 3550 0 0 {name=Ntail2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 3520 0 0 {name=l259 lab=tail2}
C {lab_pin.sym} 80 3550 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 120 3580 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 120 3550 0 0 {name=l262 lab=vss}
T {2 fins, gate at vdd: 38 uA at ss} 60 3590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 3850 0 0 {name=Ninv1_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -680 3820 0 0 {name=l263 lab=inv1}
C {lab_pin.sym} -720 3850 0 0 {name=l264 lab=amp2}
C {lab_pin.sym} -680 3880 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} -680 3850 0 0 {name=l266 lab=vdd}
T {2 fins: threshold 0.28 V at ss} -740 3890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 3850 0 0 {name=Ninv1_n model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} -480 3820 0 0 {name=l267 lab=inv1}
C {lab_pin.sym} -520 3850 0 0 {name=l268 lab=amp2}
C {lab_pin.sym} -480 3880 0 0 {name=l269 lab=vss}
C {lab_pin.sym} -480 3850 0 0 {name=l270 lab=vss}
T {6 fins: threshold near the balance} -540 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 3850 0 0 {name=Ninv2_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 3820 0 0 {name=l271 lab=inv2}
C {lab_pin.sym} -320 3850 0 0 {name=l272 lab=inv1}
C {lab_pin.sym} -280 3880 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} -280 3850 0 0 {name=l274 lab=vdd}
T {1 fin: restores the sense} -340 3890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 3850 0 0 {name=Ninv2_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 3820 0 0 {name=l275 lab=inv2}
C {lab_pin.sym} -120 3850 0 0 {name=l276 lab=inv1}
C {lab_pin.sym} -80 3880 0 0 {name=l277 lab=vss}
C {lab_pin.sym} -80 3850 0 0 {name=l278 lab=vss}
T {1 fin} -140 3890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 4150 0 0 {name=Nnand_data_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -680 4120 0 0 {name=l279 lab=nand}
C {lab_pin.sym} -720 4150 0 0 {name=l280 lab=inv2}
C {lab_pin.sym} -680 4180 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} -680 4150 0 0 {name=l282 lab=vdd}
T {2 fins: data pull-up} -740 4190 0 0 0.15 0.15 {}
C {devices/pfet.sym} -500 4150 0 0 {name=Nnand_gate_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 4120 0 0 {name=l283 lab=nand}
C {lab_pin.sym} -520 4150 0 0 {name=l284 lab=gate}
C {lab_pin.sym} -480 4180 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} -480 4150 0 0 {name=l286 lab=vdd}
T {1 fin: idle pull-up} -540 4190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -300 4150 0 0 {name=Nnand_data_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 4120 0 0 {name=l287 lab=nand}
C {lab_pin.sym} -320 4150 0 0 {name=l288 lab=inv2}
C {lab_pin.sym} -280 4180 0 0 {name=l289 lab=nand_stack}
C {lab_pin.sym} -280 4150 0 0 {name=l290 lab=vss}
T {2 fins: data pull-down} -340 4190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 4150 0 0 {name=Nnand_gate_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 4120 0 0 {name=l291 lab=nand_stack}
C {lab_pin.sym} -120 4150 0 0 {name=l292 lab=gate}
C {lab_pin.sym} -80 4180 0 0 {name=l293 lab=vss}
C {lab_pin.sym} -80 4150 0 0 {name=l294 lab=vss}
T {2 fins: stack foot} -140 4190 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 4450 0 0 {name=Ndelay_p1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 4420 0 0 {name=l295 lab=delay1}
C {lab_pin.sym} -2520 4450 0 0 {name=l296 lab=nand}
C {lab_pin.sym} -2480 4480 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} -2480 4450 0 0 {name=l298 lab=vdd}
T {1 fin: light stage} -2540 4490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 4450 0 0 {name=Ndelay_n1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 4420 0 0 {name=l299 lab=delay1}
C {lab_pin.sym} -2320 4450 0 0 {name=l300 lab=nand}
C {lab_pin.sym} -2280 4480 0 0 {name=l301 lab=vss}
C {lab_pin.sym} -2280 4450 0 0 {name=l302 lab=vss}
T {1 fin: light stage} -2340 4490 0 0 0.15 0.15 {}
C {capa.sym} -2100 4450 0 0 {name=Cdelay1 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 4420 0 0 {name=l303 lab=delay1}
C {lab_pin.sym} -2100 4480 0 0 {name=l304 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 4490 0 0 0.15 0.15 {}
C {capa.sym} -1900 4450 0 0 {name=Cw_delay1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 4420 0 0 {name=l305 lab=delay1}
C {lab_pin.sym} -1900 4480 0 0 {name=l306 lab=vss}
T {wire} -1940 4490 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 4750 0 0 {name=Ndelay_p2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 4720 0 0 {name=l307 lab=delay2}
C {lab_pin.sym} -2520 4750 0 0 {name=l308 lab=delay1}
C {lab_pin.sym} -2480 4780 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} -2480 4750 0 0 {name=l310 lab=vdd}
T {1 fin: light stage} -2540 4790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 4750 0 0 {name=Ndelay_n2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 4720 0 0 {name=l311 lab=delay2}
C {lab_pin.sym} -2320 4750 0 0 {name=l312 lab=delay1}
C {lab_pin.sym} -2280 4780 0 0 {name=l313 lab=vss}
C {lab_pin.sym} -2280 4750 0 0 {name=l314 lab=vss}
T {1 fin: light stage} -2340 4790 0 0 0.15 0.15 {}
C {capa.sym} -2100 4750 0 0 {name=Cdelay2 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 4720 0 0 {name=l315 lab=delay2}
C {lab_pin.sym} -2100 4780 0 0 {name=l316 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 4790 0 0 0.15 0.15 {}
C {capa.sym} -1900 4750 0 0 {name=Cw_delay2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 4720 0 0 {name=l317 lab=delay2}
C {lab_pin.sym} -1900 4780 0 0 {name=l318 lab=vss}
T {wire} -1940 4790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 5050 0 0 {name=Ndelay_p3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 5020 0 0 {name=l319 lab=delay3}
C {lab_pin.sym} -2520 5050 0 0 {name=l320 lab=delay2}
C {lab_pin.sym} -2480 5080 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} -2480 5050 0 0 {name=l322 lab=vdd}
T {1 fin: light stage} -2540 5090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 5050 0 0 {name=Ndelay_n3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 5020 0 0 {name=l323 lab=delay3}
C {lab_pin.sym} -2320 5050 0 0 {name=l324 lab=delay2}
C {lab_pin.sym} -2280 5080 0 0 {name=l325 lab=vss}
C {lab_pin.sym} -2280 5050 0 0 {name=l326 lab=vss}
T {1 fin: light stage} -2340 5090 0 0 0.15 0.15 {}
C {capa.sym} -2100 5050 0 0 {name=Cdelay3 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 5020 0 0 {name=l327 lab=delay3}
C {lab_pin.sym} -2100 5080 0 0 {name=l328 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 5090 0 0 0.15 0.15 {}
C {capa.sym} -1900 5050 0 0 {name=Cw_delay3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 5020 0 0 {name=l329 lab=delay3}
C {lab_pin.sym} -1900 5080 0 0 {name=l330 lab=vss}
T {wire} -1940 5090 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 5350 0 0 {name=Ndelay_p4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 5320 0 0 {name=l331 lab=delay4}
C {lab_pin.sym} -2520 5350 0 0 {name=l332 lab=delay3}
C {lab_pin.sym} -2480 5380 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} -2480 5350 0 0 {name=l334 lab=vdd}
T {1 fin: light stage} -2540 5390 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 5350 0 0 {name=Ndelay_n4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 5320 0 0 {name=l335 lab=delay4}
C {lab_pin.sym} -2320 5350 0 0 {name=l336 lab=delay3}
C {lab_pin.sym} -2280 5380 0 0 {name=l337 lab=vss}
C {lab_pin.sym} -2280 5350 0 0 {name=l338 lab=vss}
T {1 fin: light stage} -2340 5390 0 0 0.15 0.15 {}
C {capa.sym} -2100 5350 0 0 {name=Cdelay4 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 5320 0 0 {name=l339 lab=delay4}
C {lab_pin.sym} -2100 5380 0 0 {name=l340 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 5390 0 0 0.15 0.15 {}
C {capa.sym} -1900 5350 0 0 {name=Cw_delay4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 5320 0 0 {name=l341 lab=delay4}
C {lab_pin.sym} -1900 5380 0 0 {name=l342 lab=vss}
T {wire} -1940 5390 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 5650 0 0 {name=Ndelay_p5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 5620 0 0 {name=l343 lab=delay5}
C {lab_pin.sym} -2520 5650 0 0 {name=l344 lab=delay4}
C {lab_pin.sym} -2480 5680 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} -2480 5650 0 0 {name=l346 lab=vdd}
T {1 fin: light stage} -2540 5690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 5650 0 0 {name=Ndelay_n5 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 5620 0 0 {name=l347 lab=delay5}
C {lab_pin.sym} -2320 5650 0 0 {name=l348 lab=delay4}
C {lab_pin.sym} -2280 5680 0 0 {name=l349 lab=vss}
C {lab_pin.sym} -2280 5650 0 0 {name=l350 lab=vss}
T {1 fin: light stage} -2340 5690 0 0 0.15 0.15 {}
C {capa.sym} -2100 5650 0 0 {name=Cdelay5 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 5620 0 0 {name=l351 lab=delay5}
C {lab_pin.sym} -2100 5680 0 0 {name=l352 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 5690 0 0 0.15 0.15 {}
C {capa.sym} -1900 5650 0 0 {name=Cw_delay5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 5620 0 0 {name=l353 lab=delay5}
C {lab_pin.sym} -1900 5680 0 0 {name=l354 lab=vss}
T {wire} -1940 5690 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 5950 0 0 {name=Ndelay_p6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 5920 0 0 {name=l355 lab=delay6}
C {lab_pin.sym} -2520 5950 0 0 {name=l356 lab=delay5}
C {lab_pin.sym} -2480 5980 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} -2480 5950 0 0 {name=l358 lab=vdd}
T {1 fin: light stage} -2540 5990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 5950 0 0 {name=Ndelay_n6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 5920 0 0 {name=l359 lab=delay6}
C {lab_pin.sym} -2320 5950 0 0 {name=l360 lab=delay5}
C {lab_pin.sym} -2280 5980 0 0 {name=l361 lab=vss}
C {lab_pin.sym} -2280 5950 0 0 {name=l362 lab=vss}
T {1 fin: light stage} -2340 5990 0 0 0.15 0.15 {}
C {capa.sym} -2100 5950 0 0 {name=Cdelay6 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 5920 0 0 {name=l363 lab=delay6}
C {lab_pin.sym} -2100 5980 0 0 {name=l364 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 5990 0 0 0.15 0.15 {}
C {capa.sym} -1900 5950 0 0 {name=Cw_delay6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 5920 0 0 {name=l365 lab=delay6}
C {lab_pin.sym} -1900 5980 0 0 {name=l366 lab=vss}
T {wire} -1940 5990 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 6250 0 0 {name=Ndelay_p7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 6220 0 0 {name=l367 lab=delay7}
C {lab_pin.sym} -2520 6250 0 0 {name=l368 lab=delay6}
C {lab_pin.sym} -2480 6280 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} -2480 6250 0 0 {name=l370 lab=vdd}
T {1 fin: light stage} -2540 6290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 6250 0 0 {name=Ndelay_n7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 6220 0 0 {name=l371 lab=delay7}
C {lab_pin.sym} -2320 6250 0 0 {name=l372 lab=delay6}
C {lab_pin.sym} -2280 6280 0 0 {name=l373 lab=vss}
C {lab_pin.sym} -2280 6250 0 0 {name=l374 lab=vss}
T {1 fin: light stage} -2340 6290 0 0 0.15 0.15 {}
C {capa.sym} -2100 6250 0 0 {name=Cdelay7 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 6220 0 0 {name=l375 lab=delay7}
C {lab_pin.sym} -2100 6280 0 0 {name=l376 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 6290 0 0 0.15 0.15 {}
C {capa.sym} -1900 6250 0 0 {name=Cw_delay7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 6220 0 0 {name=l377 lab=delay7}
C {lab_pin.sym} -1900 6280 0 0 {name=l378 lab=vss}
T {wire} -1940 6290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 6550 0 0 {name=Ndelay_p8 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 6520 0 0 {name=l379 lab=delay8}
C {lab_pin.sym} -2520 6550 0 0 {name=l380 lab=delay7}
C {lab_pin.sym} -2480 6580 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} -2480 6550 0 0 {name=l382 lab=vdd}
T {1 fin: light stage} -2540 6590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 6550 0 0 {name=Ndelay_n8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 6520 0 0 {name=l383 lab=delay8}
C {lab_pin.sym} -2320 6550 0 0 {name=l384 lab=delay7}
C {lab_pin.sym} -2280 6580 0 0 {name=l385 lab=vss}
C {lab_pin.sym} -2280 6550 0 0 {name=l386 lab=vss}
T {1 fin: light stage} -2340 6590 0 0 0.15 0.15 {}
C {capa.sym} -2100 6550 0 0 {name=Cdelay8 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 6520 0 0 {name=l387 lab=delay8}
C {lab_pin.sym} -2100 6580 0 0 {name=l388 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 6590 0 0 0.15 0.15 {}
C {capa.sym} -1900 6550 0 0 {name=Cw_delay8 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 6520 0 0 {name=l389 lab=delay8}
C {lab_pin.sym} -1900 6580 0 0 {name=l390 lab=vss}
T {wire} -1940 6590 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 6850 0 0 {name=Ndelay_p9 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 6820 0 0 {name=l391 lab=delay9}
C {lab_pin.sym} -2520 6850 0 0 {name=l392 lab=delay8}
C {lab_pin.sym} -2480 6880 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} -2480 6850 0 0 {name=l394 lab=vdd}
T {1 fin: light stage} -2540 6890 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 6850 0 0 {name=Ndelay_n9 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 6820 0 0 {name=l395 lab=delay9}
C {lab_pin.sym} -2320 6850 0 0 {name=l396 lab=delay8}
C {lab_pin.sym} -2280 6880 0 0 {name=l397 lab=vss}
C {lab_pin.sym} -2280 6850 0 0 {name=l398 lab=vss}
T {1 fin: light stage} -2340 6890 0 0 0.15 0.15 {}
C {capa.sym} -2100 6850 0 0 {name=Cdelay9 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 6820 0 0 {name=l399 lab=delay9}
C {lab_pin.sym} -2100 6880 0 0 {name=l400 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 6890 0 0 0.15 0.15 {}
C {capa.sym} -1900 6850 0 0 {name=Cw_delay9 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 6820 0 0 {name=l401 lab=delay9}
C {lab_pin.sym} -1900 6880 0 0 {name=l402 lab=vss}
T {wire} -1940 6890 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 7150 0 0 {name=Ndelay_p10 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 7120 0 0 {name=l403 lab=delay10}
C {lab_pin.sym} -2520 7150 0 0 {name=l404 lab=delay9}
C {lab_pin.sym} -2480 7180 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} -2480 7150 0 0 {name=l406 lab=vdd}
T {1 fin: light stage} -2540 7190 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 7150 0 0 {name=Ndelay_n10 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 7120 0 0 {name=l407 lab=delay10}
C {lab_pin.sym} -2320 7150 0 0 {name=l408 lab=delay9}
C {lab_pin.sym} -2280 7180 0 0 {name=l409 lab=vss}
C {lab_pin.sym} -2280 7150 0 0 {name=l410 lab=vss}
T {1 fin: light stage} -2340 7190 0 0 0.15 0.15 {}
C {capa.sym} -2100 7150 0 0 {name=Cdelay10 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 7120 0 0 {name=l411 lab=delay10}
C {lab_pin.sym} -2100 7180 0 0 {name=l412 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 7190 0 0 0.15 0.15 {}
C {capa.sym} -1900 7150 0 0 {name=Cw_delay10 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 7120 0 0 {name=l413 lab=delay10}
C {lab_pin.sym} -1900 7180 0 0 {name=l414 lab=vss}
T {wire} -1940 7190 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 7450 0 0 {name=Ndelay_p11 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 7420 0 0 {name=l415 lab=delay11}
C {lab_pin.sym} -2520 7450 0 0 {name=l416 lab=delay10}
C {lab_pin.sym} -2480 7480 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} -2480 7450 0 0 {name=l418 lab=vdd}
T {1 fin: light stage} -2540 7490 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 7450 0 0 {name=Ndelay_n11 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 7420 0 0 {name=l419 lab=delay11}
C {lab_pin.sym} -2320 7450 0 0 {name=l420 lab=delay10}
C {lab_pin.sym} -2280 7480 0 0 {name=l421 lab=vss}
C {lab_pin.sym} -2280 7450 0 0 {name=l422 lab=vss}
T {1 fin: light stage} -2340 7490 0 0 0.15 0.15 {}
C {capa.sym} -2100 7450 0 0 {name=Cdelay11 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 7420 0 0 {name=l423 lab=delay11}
C {lab_pin.sym} -2100 7480 0 0 {name=l424 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 7490 0 0 0.15 0.15 {}
C {capa.sym} -1900 7450 0 0 {name=Cw_delay11 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 7420 0 0 {name=l425 lab=delay11}
C {lab_pin.sym} -1900 7480 0 0 {name=l426 lab=vss}
T {wire} -1940 7490 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 7750 0 0 {name=Ndelay_p12 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 7720 0 0 {name=l427 lab=delay12}
C {lab_pin.sym} -2520 7750 0 0 {name=l428 lab=delay11}
C {lab_pin.sym} -2480 7780 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} -2480 7750 0 0 {name=l430 lab=vdd}
T {1 fin: light stage} -2540 7790 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 7750 0 0 {name=Ndelay_n12 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 7720 0 0 {name=l431 lab=delay12}
C {lab_pin.sym} -2320 7750 0 0 {name=l432 lab=delay11}
C {lab_pin.sym} -2280 7780 0 0 {name=l433 lab=vss}
C {lab_pin.sym} -2280 7750 0 0 {name=l434 lab=vss}
T {1 fin: light stage} -2340 7790 0 0 0.15 0.15 {}
C {capa.sym} -2100 7750 0 0 {name=Cdelay12 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 7720 0 0 {name=l435 lab=delay12}
C {lab_pin.sym} -2100 7780 0 0 {name=l436 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 7790 0 0 0.15 0.15 {}
C {capa.sym} -1900 7750 0 0 {name=Cw_delay12 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 7720 0 0 {name=l437 lab=delay12}
C {lab_pin.sym} -1900 7780 0 0 {name=l438 lab=vss}
T {wire} -1940 7790 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 8050 0 0 {name=Ndelay_p13 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 8020 0 0 {name=l439 lab=delay13}
C {lab_pin.sym} -2520 8050 0 0 {name=l440 lab=delay12}
C {lab_pin.sym} -2480 8080 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} -2480 8050 0 0 {name=l442 lab=vdd}
T {1 fin: light stage} -2540 8090 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 8050 0 0 {name=Ndelay_n13 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 8020 0 0 {name=l443 lab=delay13}
C {lab_pin.sym} -2320 8050 0 0 {name=l444 lab=delay12}
C {lab_pin.sym} -2280 8080 0 0 {name=l445 lab=vss}
C {lab_pin.sym} -2280 8050 0 0 {name=l446 lab=vss}
T {1 fin: light stage} -2340 8090 0 0 0.15 0.15 {}
C {capa.sym} -2100 8050 0 0 {name=Cdelay13 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 8020 0 0 {name=l447 lab=delay13}
C {lab_pin.sym} -2100 8080 0 0 {name=l448 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 8090 0 0 0.15 0.15 {}
C {capa.sym} -1900 8050 0 0 {name=Cw_delay13 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 8020 0 0 {name=l449 lab=delay13}
C {lab_pin.sym} -1900 8080 0 0 {name=l450 lab=vss}
T {wire} -1940 8090 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 8350 0 0 {name=Ndelay_p14 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 8320 0 0 {name=l451 lab=delay14}
C {lab_pin.sym} -2520 8350 0 0 {name=l452 lab=delay13}
C {lab_pin.sym} -2480 8380 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} -2480 8350 0 0 {name=l454 lab=vdd}
T {1 fin: light stage} -2540 8390 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 8350 0 0 {name=Ndelay_n14 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 8320 0 0 {name=l455 lab=delay14}
C {lab_pin.sym} -2320 8350 0 0 {name=l456 lab=delay13}
C {lab_pin.sym} -2280 8380 0 0 {name=l457 lab=vss}
C {lab_pin.sym} -2280 8350 0 0 {name=l458 lab=vss}
T {1 fin: light stage} -2340 8390 0 0 0.15 0.15 {}
C {capa.sym} -2100 8350 0 0 {name=Cdelay14 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 8320 0 0 {name=l459 lab=delay14}
C {lab_pin.sym} -2100 8380 0 0 {name=l460 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 8390 0 0 0.15 0.15 {}
C {capa.sym} -1900 8350 0 0 {name=Cw_delay14 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 8320 0 0 {name=l461 lab=delay14}
C {lab_pin.sym} -1900 8380 0 0 {name=l462 lab=vss}
T {wire} -1940 8390 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 8650 0 0 {name=Ndelay_p15 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 8620 0 0 {name=l463 lab=delay15}
C {lab_pin.sym} -2520 8650 0 0 {name=l464 lab=delay14}
C {lab_pin.sym} -2480 8680 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} -2480 8650 0 0 {name=l466 lab=vdd}
T {1 fin: light stage} -2540 8690 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 8650 0 0 {name=Ndelay_n15 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 8620 0 0 {name=l467 lab=delay15}
C {lab_pin.sym} -2320 8650 0 0 {name=l468 lab=delay14}
C {lab_pin.sym} -2280 8680 0 0 {name=l469 lab=vss}
C {lab_pin.sym} -2280 8650 0 0 {name=l470 lab=vss}
T {1 fin: light stage} -2340 8690 0 0 0.15 0.15 {}
C {capa.sym} -2100 8650 0 0 {name=Cdelay15 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 8620 0 0 {name=l471 lab=delay15}
C {lab_pin.sym} -2100 8680 0 0 {name=l472 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 8690 0 0 0.15 0.15 {}
C {capa.sym} -1900 8650 0 0 {name=Cw_delay15 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 8620 0 0 {name=l473 lab=delay15}
C {lab_pin.sym} -1900 8680 0 0 {name=l474 lab=vss}
T {wire} -1940 8690 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 8950 0 0 {name=Ndelay_p16 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 8920 0 0 {name=l475 lab=delay16}
C {lab_pin.sym} -2520 8950 0 0 {name=l476 lab=delay15}
C {lab_pin.sym} -2480 8980 0 0 {name=l477 lab=vdd}
C {lab_pin.sym} -2480 8950 0 0 {name=l478 lab=vdd}
T {1 fin: light stage} -2540 8990 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 8950 0 0 {name=Ndelay_n16 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 8920 0 0 {name=l479 lab=delay16}
C {lab_pin.sym} -2320 8950 0 0 {name=l480 lab=delay15}
C {lab_pin.sym} -2280 8980 0 0 {name=l481 lab=vss}
C {lab_pin.sym} -2280 8950 0 0 {name=l482 lab=vss}
T {1 fin: light stage} -2340 8990 0 0 0.15 0.15 {}
C {capa.sym} -2100 8950 0 0 {name=Cdelay16 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 8920 0 0 {name=l483 lab=delay16}
C {lab_pin.sym} -2100 8980 0 0 {name=l484 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 8990 0 0 0.15 0.15 {}
C {capa.sym} -1900 8950 0 0 {name=Cw_delay16 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 8920 0 0 {name=l485 lab=delay16}
C {lab_pin.sym} -1900 8980 0 0 {name=l486 lab=vss}
T {wire} -1940 8990 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 9250 0 0 {name=Ndelay_p17 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 9220 0 0 {name=l487 lab=delay17}
C {lab_pin.sym} -2520 9250 0 0 {name=l488 lab=delay16}
C {lab_pin.sym} -2480 9280 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} -2480 9250 0 0 {name=l490 lab=vdd}
T {1 fin: light stage} -2540 9290 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 9250 0 0 {name=Ndelay_n17 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 9220 0 0 {name=l491 lab=delay17}
C {lab_pin.sym} -2320 9250 0 0 {name=l492 lab=delay16}
C {lab_pin.sym} -2280 9280 0 0 {name=l493 lab=vss}
C {lab_pin.sym} -2280 9250 0 0 {name=l494 lab=vss}
T {1 fin: light stage} -2340 9290 0 0 0.15 0.15 {}
C {capa.sym} -2100 9250 0 0 {name=Cdelay17 value="\{0.1f*cap_scale\}"}
C {lab_pin.sym} -2100 9220 0 0 {name=l495 lab=delay17}
C {lab_pin.sym} -2100 9280 0 0 {name=l496 lab=vss}
T {0.1 fF: short stages pass a lone bit} -2140 9290 0 0 0.15 0.15 {}
C {capa.sym} -1900 9250 0 0 {name=Cw_delay17 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -1900 9220 0 0 {name=l497 lab=delay17}
C {lab_pin.sym} -1900 9280 0 0 {name=l498 lab=vss}
T {wire} -1940 9290 0 0 0.15 0.15 {}
C {devices/pfet.sym} -2500 9550 0 0 {name=Ndelay_p18 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2480 9520 0 0 {name=l499 lab=out}
C {lab_pin.sym} -2520 9550 0 0 {name=l500 lab=delay17}
C {lab_pin.sym} -2480 9580 0 0 {name=l501 lab=vdd}
C {lab_pin.sym} -2480 9550 0 0 {name=l502 lab=vdd}
T {1 fin: light stage} -2540 9590 0 0 0.15 0.15 {}
C {devices/nfet.sym} -2300 9550 0 0 {name=Ndelay_n18 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -2280 9520 0 0 {name=l503 lab=out}
C {lab_pin.sym} -2320 9550 0 0 {name=l504 lab=delay17}
C {lab_pin.sym} -2280 9580 0 0 {name=l505 lab=vss}
C {lab_pin.sym} -2280 9550 0 0 {name=l506 lab=vss}
T {1 fin: light stage} -2340 9590 0 0 0.15 0.15 {}
