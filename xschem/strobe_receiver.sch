v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each trim bit steers its current to first_t when high and to first_c when low, so the load current does not change with code.} -400 -260 0 0 0.25 0.25 {}
T {Nsink_fix adds one unit to first_c, which balances the two sides at code 16.} -400 -230 0 0 0.25 0.25 {}
T {Every bias current is mirrored from a replica of one load unit instead of a resistor. Each load unit then carries a fixed share of the replica's current, so the first stage's common mode is set by ratio and holds at every corner, the resistor corners included.} -400 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=strobe_t}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=strobe_c}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 20 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 60 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 100 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 140 0 0 {name=p7 lab=trim4}
C {opin.sym} -400 180 0 0 {name=p8 lab=sl}
C {opin.sym} -400 220 0 0 {name=p9 lab=slb}
C {iopin.sym} -400 260 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {devices/nfet.sym} 0 -100 0 0 {name=Nin_t0 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=first_c}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=strobe_t}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {strobe_t input unit 1 of 8} -40 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 -100 0 0 {name=Nin_t1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=first_c}
C {lab_pin.sym} 260 -100 0 0 {name=l6 lab=strobe_t}
C {lab_pin.sym} 300 -70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 300 -100 0 0 {name=l8 lab=vss}
T {strobe_t input unit 2 of 8} 240 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 -100 0 0 {name=Nin_t2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 580 -130 0 0 {name=l9 lab=first_c}
C {lab_pin.sym} 540 -100 0 0 {name=l10 lab=strobe_t}
C {lab_pin.sym} 580 -70 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 580 -100 0 0 {name=l12 lab=vss}
T {strobe_t input unit 3 of 8} 520 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 -100 0 0 {name=Nin_t3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 860 -130 0 0 {name=l13 lab=first_c}
C {lab_pin.sym} 820 -100 0 0 {name=l14 lab=strobe_t}
C {lab_pin.sym} 860 -70 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 860 -100 0 0 {name=l16 lab=vss}
T {strobe_t input unit 4 of 8} 800 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 -100 0 0 {name=Nin_t4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1140 -130 0 0 {name=l17 lab=first_c}
C {lab_pin.sym} 1100 -100 0 0 {name=l18 lab=strobe_t}
C {lab_pin.sym} 1140 -70 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1140 -100 0 0 {name=l20 lab=vss}
T {strobe_t input unit 5 of 8} 1080 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 -100 0 0 {name=Nin_t5 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1420 -130 0 0 {name=l21 lab=first_c}
C {lab_pin.sym} 1380 -100 0 0 {name=l22 lab=strobe_t}
C {lab_pin.sym} 1420 -70 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1420 -100 0 0 {name=l24 lab=vss}
T {strobe_t input unit 6 of 8} 1360 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 -100 0 0 {name=Nin_t6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1700 -130 0 0 {name=l25 lab=first_c}
C {lab_pin.sym} 1660 -100 0 0 {name=l26 lab=strobe_t}
C {lab_pin.sym} 1700 -70 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1700 -100 0 0 {name=l28 lab=vss}
T {strobe_t input unit 7 of 8} 1640 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 -100 0 0 {name=Nin_t7 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1980 -130 0 0 {name=l29 lab=first_c}
C {lab_pin.sym} 1940 -100 0 0 {name=l30 lab=strobe_t}
C {lab_pin.sym} 1980 -70 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1980 -100 0 0 {name=l32 lab=vss}
T {strobe_t input unit 8 of 8} 1920 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 140 0 0 {name=Nin_c0 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 110 0 0 {name=l33 lab=first_t}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=strobe_c}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 140 0 0 {name=l36 lab=vss}
T {strobe_c input unit 1 of 8} -40 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 140 0 0 {name=Nin_c1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 300 110 0 0 {name=l37 lab=first_t}
C {lab_pin.sym} 260 140 0 0 {name=l38 lab=strobe_c}
C {lab_pin.sym} 300 170 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 300 140 0 0 {name=l40 lab=vss}
T {strobe_c input unit 2 of 8} 240 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 140 0 0 {name=Nin_c2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 580 110 0 0 {name=l41 lab=first_t}
C {lab_pin.sym} 540 140 0 0 {name=l42 lab=strobe_c}
C {lab_pin.sym} 580 170 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 580 140 0 0 {name=l44 lab=vss}
T {strobe_c input unit 3 of 8} 520 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 140 0 0 {name=Nin_c3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 860 110 0 0 {name=l45 lab=first_t}
C {lab_pin.sym} 820 140 0 0 {name=l46 lab=strobe_c}
C {lab_pin.sym} 860 170 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 860 140 0 0 {name=l48 lab=vss}
T {strobe_c input unit 4 of 8} 800 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 140 0 0 {name=Nin_c4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1140 110 0 0 {name=l49 lab=first_t}
C {lab_pin.sym} 1100 140 0 0 {name=l50 lab=strobe_c}
C {lab_pin.sym} 1140 170 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1140 140 0 0 {name=l52 lab=vss}
T {strobe_c input unit 5 of 8} 1080 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 140 0 0 {name=Nin_c5 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1420 110 0 0 {name=l53 lab=first_t}
C {lab_pin.sym} 1380 140 0 0 {name=l54 lab=strobe_c}
C {lab_pin.sym} 1420 170 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1420 140 0 0 {name=l56 lab=vss}
T {strobe_c input unit 6 of 8} 1360 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 140 0 0 {name=Nin_c6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1700 110 0 0 {name=l57 lab=first_t}
C {lab_pin.sym} 1660 140 0 0 {name=l58 lab=strobe_c}
C {lab_pin.sym} 1700 170 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1700 140 0 0 {name=l60 lab=vss}
T {strobe_c input unit 7 of 8} 1640 190 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 140 0 0 {name=Nin_c7 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1980 110 0 0 {name=l61 lab=first_t}
C {lab_pin.sym} 1940 140 0 0 {name=l62 lab=strobe_c}
C {lab_pin.sym} 1980 170 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1980 140 0 0 {name=l64 lab=vss}
T {strobe_c input unit 8 of 8} 1920 190 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 380 0 0 {name=Nload_t0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 350 0 0 {name=l65 lab=first_t}
C {lab_pin.sym} -20 380 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 380 0 0 {name=l68 lab=vdd}
T {triode load unit 1 of 8} -40 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 280 380 0 0 {name=Nload_t1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 350 0 0 {name=l69 lab=first_t}
C {lab_pin.sym} 260 380 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 300 410 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 300 380 0 0 {name=l72 lab=vdd}
T {triode load unit 2 of 8} 240 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 380 0 0 {name=Nload_t2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 350 0 0 {name=l73 lab=first_t}
C {lab_pin.sym} 540 380 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 580 410 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 580 380 0 0 {name=l76 lab=vdd}
T {triode load unit 3 of 8} 520 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 380 0 0 {name=Nload_t3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 350 0 0 {name=l77 lab=first_t}
C {lab_pin.sym} 820 380 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 860 410 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 860 380 0 0 {name=l80 lab=vdd}
T {triode load unit 4 of 8} 800 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 380 0 0 {name=Nload_t4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 350 0 0 {name=l81 lab=first_t}
C {lab_pin.sym} 1100 380 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1140 410 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1140 380 0 0 {name=l84 lab=vdd}
T {triode load unit 5 of 8} 1080 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 380 0 0 {name=Nload_t5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 350 0 0 {name=l85 lab=first_t}
C {lab_pin.sym} 1380 380 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1420 410 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1420 380 0 0 {name=l88 lab=vdd}
T {triode load unit 6 of 8} 1360 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 380 0 0 {name=Nload_t6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 350 0 0 {name=l89 lab=first_t}
C {lab_pin.sym} 1660 380 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1700 410 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 380 0 0 {name=l92 lab=vdd}
T {triode load unit 7 of 8} 1640 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1960 380 0 0 {name=Nload_t7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 350 0 0 {name=l93 lab=first_t}
C {lab_pin.sym} 1940 380 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1980 410 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1980 380 0 0 {name=l96 lab=vdd}
T {triode load unit 8 of 8} 1920 430 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 620 0 0 {name=Nload_c0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 590 0 0 {name=l97 lab=first_c}
C {lab_pin.sym} -20 620 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 620 0 0 {name=l100 lab=vdd}
T {triode load unit 1 of 8} -40 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 280 620 0 0 {name=Nload_c1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 590 0 0 {name=l101 lab=first_c}
C {lab_pin.sym} 260 620 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 300 650 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 300 620 0 0 {name=l104 lab=vdd}
T {triode load unit 2 of 8} 240 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 620 0 0 {name=Nload_c2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 590 0 0 {name=l105 lab=first_c}
C {lab_pin.sym} 540 620 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 580 650 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 580 620 0 0 {name=l108 lab=vdd}
T {triode load unit 3 of 8} 520 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 620 0 0 {name=Nload_c3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 590 0 0 {name=l109 lab=first_c}
C {lab_pin.sym} 820 620 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 860 650 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 860 620 0 0 {name=l112 lab=vdd}
T {triode load unit 4 of 8} 800 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 620 0 0 {name=Nload_c4 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 590 0 0 {name=l113 lab=first_c}
C {lab_pin.sym} 1100 620 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1140 650 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1140 620 0 0 {name=l116 lab=vdd}
T {triode load unit 5 of 8} 1080 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 620 0 0 {name=Nload_c5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 590 0 0 {name=l117 lab=first_c}
C {lab_pin.sym} 1380 620 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1420 650 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1420 620 0 0 {name=l120 lab=vdd}
T {triode load unit 6 of 8} 1360 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 620 0 0 {name=Nload_c6 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 590 0 0 {name=l121 lab=first_c}
C {lab_pin.sym} 1660 620 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1700 650 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1700 620 0 0 {name=l124 lab=vdd}
T {triode load unit 7 of 8} 1640 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1960 620 0 0 {name=Nload_c7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 590 0 0 {name=l125 lab=first_c}
C {lab_pin.sym} 1940 620 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1980 650 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1980 620 0 0 {name=l128 lab=vdd}
T {triode load unit 8 of 8} 1920 670 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 860 0 0 {name=Nreplica model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=bias}
C {lab_pin.sym} -20 860 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 20 890 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 860 0 0 {name=l368 lab=vdd}
T {replica of one load unit} -40 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 860 0 0 {name=Nbias model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 300 830 0 0 {name=l131 lab=bias}
C {lab_pin.sym} 260 860 0 0 {name=l132 lab=bias}
C {lab_pin.sym} 300 890 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 300 860 0 0 {name=l134 lab=vss}
T {2 fins set the common mode} 240 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 860 0 0 {name=Ntail model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 580 830 0 0 {name=l135 lab=tail}
C {lab_pin.sym} 540 860 0 0 {name=l136 lab=bias}
C {lab_pin.sym} 580 890 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 580 860 0 0 {name=l138 lab=vss}
T {12x: about 300 uA tail} 520 910 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 860 0 0 {name=Nreplica_trim model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 830 0 0 {name=l139 lab=trim_bias}
C {lab_pin.sym} 820 860 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 860 890 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 860 860 0 0 {name=l370 lab=vdd}
T {trim replica of one load unit} 800 910 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 860 0 0 {name=Ntrim_bias model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1140 830 0 0 {name=l141 lab=trim_bias}
C {lab_pin.sym} 1100 860 0 0 {name=l142 lab=trim_bias}
C {lab_pin.sym} 1140 890 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1140 860 0 0 {name=l144 lab=vss}
T {12 fins: LSB about 2.7 uA} 1080 910 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1100 0 0 {name=Ntrim0_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l145 lab=trimb0}
C {lab_pin.sym} -20 1100 0 0 {name=l146 lab=trim0}
C {lab_pin.sym} 20 1130 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l148 lab=vdd}
T {static, minimum} -40 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1100 0 0 {name=Ntrim0_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 1070 0 0 {name=l149 lab=trimb0}
C {lab_pin.sym} 260 1100 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 300 1130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 300 1100 0 0 {name=l152 lab=vss}
T {static, minimum} 240 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 1100 0 0 {name=Ntrim1_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 1070 0 0 {name=l153 lab=trimb1}
C {lab_pin.sym} 540 1100 0 0 {name=l154 lab=trim1}
C {lab_pin.sym} 580 1130 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l156 lab=vdd}
T {static, minimum} 520 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 1100 0 0 {name=Ntrim1_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1070 0 0 {name=l157 lab=trimb1}
C {lab_pin.sym} 820 1100 0 0 {name=l158 lab=trim1}
C {lab_pin.sym} 860 1130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l160 lab=vss}
T {static, minimum} 800 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 1100 0 0 {name=Ntrim2_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 1070 0 0 {name=l161 lab=trimb2}
C {lab_pin.sym} 1100 1100 0 0 {name=l162 lab=trim2}
C {lab_pin.sym} 1140 1130 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1140 1100 0 0 {name=l164 lab=vdd}
T {static, minimum} 1080 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1100 0 0 {name=Ntrim2_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 1070 0 0 {name=l165 lab=trimb2}
C {lab_pin.sym} 1380 1100 0 0 {name=l166 lab=trim2}
C {lab_pin.sym} 1420 1130 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l168 lab=vss}
T {static, minimum} 1360 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 1100 0 0 {name=Ntrim3_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 1070 0 0 {name=l169 lab=trimb3}
C {lab_pin.sym} 1660 1100 0 0 {name=l170 lab=trim3}
C {lab_pin.sym} 1700 1130 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1700 1100 0 0 {name=l172 lab=vdd}
T {static, minimum} 1640 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 1100 0 0 {name=Ntrim3_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 1070 0 0 {name=l173 lab=trimb3}
C {lab_pin.sym} 1940 1100 0 0 {name=l174 lab=trim3}
C {lab_pin.sym} 1980 1130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1980 1100 0 0 {name=l176 lab=vss}
T {static, minimum} 1920 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2240 1100 0 0 {name=Ntrim4_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2260 1070 0 0 {name=l177 lab=trimb4}
C {lab_pin.sym} 2220 1100 0 0 {name=l178 lab=trim4}
C {lab_pin.sym} 2260 1130 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2260 1100 0 0 {name=l180 lab=vdd}
T {static, minimum} 2200 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2520 1100 0 0 {name=Ntrim4_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2540 1070 0 0 {name=l181 lab=trimb4}
C {lab_pin.sym} 2500 1100 0 0 {name=l182 lab=trim4}
C {lab_pin.sym} 2540 1130 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2540 1100 0 0 {name=l184 lab=vss}
T {static, minimum} 2480 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1340 0 0 {name=Nsteer_t0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1310 0 0 {name=l185 lab=first_t}
C {lab_pin.sym} -20 1340 0 0 {name=l186 lab=trim0}
C {lab_pin.sym} 20 1370 0 0 {name=l187 lab=sink0}
C {lab_pin.sym} 20 1340 0 0 {name=l188 lab=vss}
T {steers bit 0 to t side} -40 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1340 0 0 {name=Nsteer_c0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 300 1310 0 0 {name=l189 lab=first_c}
C {lab_pin.sym} 260 1340 0 0 {name=l190 lab=trimb0}
C {lab_pin.sym} 300 1370 0 0 {name=l191 lab=sink0}
C {lab_pin.sym} 300 1340 0 0 {name=l192 lab=vss}
T {steers bit 0 to c side} 240 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 1340 0 0 {name=Nsteer_t1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 1310 0 0 {name=l193 lab=first_t}
C {lab_pin.sym} 540 1340 0 0 {name=l194 lab=trim1}
C {lab_pin.sym} 580 1370 0 0 {name=l195 lab=sink1}
C {lab_pin.sym} 580 1340 0 0 {name=l196 lab=vss}
T {steers bit 1 to t side} 520 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 1340 0 0 {name=Nsteer_c1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 860 1310 0 0 {name=l197 lab=first_c}
C {lab_pin.sym} 820 1340 0 0 {name=l198 lab=trimb1}
C {lab_pin.sym} 860 1370 0 0 {name=l199 lab=sink1}
C {lab_pin.sym} 860 1340 0 0 {name=l200 lab=vss}
T {steers bit 1 to c side} 800 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1340 0 0 {name=Nsteer_t2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 1310 0 0 {name=l201 lab=first_t}
C {lab_pin.sym} 1100 1340 0 0 {name=l202 lab=trim2}
C {lab_pin.sym} 1140 1370 0 0 {name=l203 lab=sink2}
C {lab_pin.sym} 1140 1340 0 0 {name=l204 lab=vss}
T {steers bit 2 to t side} 1080 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1340 0 0 {name=Nsteer_c2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 1310 0 0 {name=l205 lab=first_c}
C {lab_pin.sym} 1380 1340 0 0 {name=l206 lab=trimb2}
C {lab_pin.sym} 1420 1370 0 0 {name=l207 lab=sink2}
C {lab_pin.sym} 1420 1340 0 0 {name=l208 lab=vss}
T {steers bit 2 to c side} 1360 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 1340 0 0 {name=Nsteer_t3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1700 1310 0 0 {name=l209 lab=first_t}
C {lab_pin.sym} 1660 1340 0 0 {name=l210 lab=trim3}
C {lab_pin.sym} 1700 1370 0 0 {name=l211 lab=sink3}
C {lab_pin.sym} 1700 1340 0 0 {name=l212 lab=vss}
T {steers bit 3 to t side} 1640 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 1340 0 0 {name=Nsteer_c3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1980 1310 0 0 {name=l213 lab=first_c}
C {lab_pin.sym} 1940 1340 0 0 {name=l214 lab=trimb3}
C {lab_pin.sym} 1980 1370 0 0 {name=l215 lab=sink3}
C {lab_pin.sym} 1980 1340 0 0 {name=l216 lab=vss}
T {steers bit 3 to c side} 1920 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2240 1340 0 0 {name=Nsteer_t4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2260 1310 0 0 {name=l217 lab=first_t}
C {lab_pin.sym} 2220 1340 0 0 {name=l218 lab=trim4}
C {lab_pin.sym} 2260 1370 0 0 {name=l219 lab=sink4}
C {lab_pin.sym} 2260 1340 0 0 {name=l220 lab=vss}
T {steers bit 4 to t side} 2200 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2520 1340 0 0 {name=Nsteer_c4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2540 1310 0 0 {name=l221 lab=first_c}
C {lab_pin.sym} 2500 1340 0 0 {name=l222 lab=trimb4}
C {lab_pin.sym} 2540 1370 0 0 {name=l223 lab=sink4}
C {lab_pin.sym} 2540 1340 0 0 {name=l224 lab=vss}
T {steers bit 4 to c side} 2480 1390 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1580 0 0 {name=Nsink0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1550 0 0 {name=l225 lab=sink0}
C {lab_pin.sym} -20 1580 0 0 {name=l226 lab=trim_bias}
C {lab_pin.sym} 20 1610 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 1580 0 0 {name=l228 lab=vss}
T {one LSB half-step} -40 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1580 0 0 {name=Nsink1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 300 1550 0 0 {name=l229 lab=sink1}
C {lab_pin.sym} 260 1580 0 0 {name=l230 lab=trim_bias}
C {lab_pin.sym} 300 1610 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 300 1580 0 0 {name=l232 lab=vss}
T {2 LSB half-steps} 240 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 560 1580 0 0 {name=Nsink2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 580 1550 0 0 {name=l233 lab=sink2}
C {lab_pin.sym} 540 1580 0 0 {name=l234 lab=trim_bias}
C {lab_pin.sym} 580 1610 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 580 1580 0 0 {name=l236 lab=vss}
T {4 LSB half-steps} 520 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 1580 0 0 {name=Nsink3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 860 1550 0 0 {name=l237 lab=sink3}
C {lab_pin.sym} 820 1580 0 0 {name=l238 lab=trim_bias}
C {lab_pin.sym} 860 1610 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 860 1580 0 0 {name=l240 lab=vss}
T {8 LSB half-steps} 800 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1580 0 0 {name=Nsink4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1140 1550 0 0 {name=l241 lab=sink4}
C {lab_pin.sym} 1100 1580 0 0 {name=l242 lab=trim_bias}
C {lab_pin.sym} 1140 1610 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1140 1580 0 0 {name=l244 lab=vss}
T {16 LSB half-steps} 1080 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 1580 0 0 {name=Nsink_fix model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 1550 0 0 {name=l245 lab=first_c}
C {lab_pin.sym} 1380 1580 0 0 {name=l246 lab=trim_bias}
C {lab_pin.sym} 1420 1610 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1420 1580 0 0 {name=l248 lab=vss}
T {centres code 16} 1360 1630 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1820 0 0 {name=Nota_c_ref model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 1790 0 0 {name=l249 lab=mirror_c}
C {lab_pin.sym} -20 1820 0 0 {name=l250 lab=first_c}
C {lab_pin.sym} 20 1850 0 0 {name=l251 lab=tail_c}
C {lab_pin.sym} 20 1820 0 0 {name=l252 lab=vss}
T {mirror side input} -40 1870 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 1820 0 0 {name=Nota_c_in model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 300 1790 0 0 {name=l253 lab=ota_c}
C {lab_pin.sym} 260 1820 0 0 {name=l254 lab=first_t}
C {lab_pin.sym} 300 1850 0 0 {name=l255 lab=tail_c}
C {lab_pin.sym} 300 1820 0 0 {name=l256 lab=vss}
T {output side input} 240 1870 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 1820 0 0 {name=Nmirror_c_ref model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 580 1790 0 0 {name=l257 lab=mirror_c}
C {lab_pin.sym} 540 1820 0 0 {name=l258 lab=mirror_c}
C {lab_pin.sym} 580 1850 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 580 1820 0 0 {name=l260 lab=vdd}
T {mirror diode} 520 1870 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 1820 0 0 {name=Nmirror_c_out model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 860 1790 0 0 {name=l261 lab=ota_c}
C {lab_pin.sym} 820 1820 0 0 {name=l262 lab=mirror_c}
C {lab_pin.sym} 860 1850 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 860 1820 0 0 {name=l264 lab=vdd}
T {matches the diode} 800 1870 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 1820 0 0 {name=Nota_c_tail model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 1140 1790 0 0 {name=l265 lab=tail_c}
C {lab_pin.sym} 1100 1820 0 0 {name=l266 lab=bias}
C {lab_pin.sym} 1140 1850 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1140 1820 0 0 {name=l268 lab=vss}
T {about 140 uA} 1080 1870 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2060 0 0 {name=Nota_t_ref model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 2030 0 0 {name=l269 lab=mirror_t}
C {lab_pin.sym} -20 2060 0 0 {name=l270 lab=first_t}
C {lab_pin.sym} 20 2090 0 0 {name=l271 lab=tail_t}
C {lab_pin.sym} 20 2060 0 0 {name=l272 lab=vss}
T {mirror side input} -40 2110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 2060 0 0 {name=Nota_t_in model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 300 2030 0 0 {name=l273 lab=ota_t}
C {lab_pin.sym} 260 2060 0 0 {name=l274 lab=first_c}
C {lab_pin.sym} 300 2090 0 0 {name=l275 lab=tail_t}
C {lab_pin.sym} 300 2060 0 0 {name=l276 lab=vss}
T {output side input} 240 2110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 2060 0 0 {name=Nmirror_t_ref model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 580 2030 0 0 {name=l277 lab=mirror_t}
C {lab_pin.sym} 540 2060 0 0 {name=l278 lab=mirror_t}
C {lab_pin.sym} 580 2090 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 580 2060 0 0 {name=l280 lab=vdd}
T {mirror diode} 520 2110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 2060 0 0 {name=Nmirror_t_out model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 860 2030 0 0 {name=l281 lab=ota_t}
C {lab_pin.sym} 820 2060 0 0 {name=l282 lab=mirror_t}
C {lab_pin.sym} 860 2090 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 860 2060 0 0 {name=l284 lab=vdd}
T {matches the diode} 800 2110 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1120 2060 0 0 {name=Nota_t_tail model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 1140 2030 0 0 {name=l285 lab=tail_t}
C {lab_pin.sym} 1100 2060 0 0 {name=l286 lab=bias}
C {lab_pin.sym} 1140 2090 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1140 2060 0 0 {name=l288 lab=vss}
T {about 140 uA} 1080 2110 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 2300 0 0 {name=Nsl_p model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 20 2270 0 0 {name=l289 lab=sl}
C {lab_pin.sym} -20 2300 0 0 {name=l290 lab=ota_c}
C {lab_pin.sym} 20 2330 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2300 0 0 {name=l292 lab=vdd}
T {ratio sets 50 % duty} -40 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 280 2300 0 0 {name=Nsl_n model=nmos_lvt l=21n nfin=11}
C {lab_pin.sym} 300 2270 0 0 {name=l293 lab=sl}
C {lab_pin.sym} 260 2300 0 0 {name=l294 lab=ota_c}
C {lab_pin.sym} 300 2330 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 300 2300 0 0 {name=l296 lab=vss}
T {ratio sets 50 % duty} 240 2350 0 0 0.2 0.2 {}
C {devices/pfet.sym} 560 2300 0 0 {name=Nslb_p model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 580 2270 0 0 {name=l297 lab=slb}
C {lab_pin.sym} 540 2300 0 0 {name=l298 lab=ota_t}
C {lab_pin.sym} 580 2330 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 580 2300 0 0 {name=l300 lab=vdd}
T {ratio sets 50 % duty} 520 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 2300 0 0 {name=Nslb_n model=nmos_lvt l=21n nfin=11}
C {lab_pin.sym} 860 2270 0 0 {name=l301 lab=slb}
C {lab_pin.sym} 820 2300 0 0 {name=l302 lab=ota_t}
C {lab_pin.sym} 860 2330 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 860 2300 0 0 {name=l304 lab=vss}
T {ratio sets 50 % duty} 800 2350 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1120 2300 0 0 {name=Nkeep_sl_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 2270 0 0 {name=l305 lab=sl}
C {lab_pin.sym} 1100 2300 0 0 {name=l306 lab=slb}
C {lab_pin.sym} 1140 2330 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1140 2300 0 0 {name=l308 lab=vdd}
T {weak, aligns crossings} 1080 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 2300 0 0 {name=Nkeep_sl_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 2270 0 0 {name=l309 lab=sl}
C {lab_pin.sym} 1380 2300 0 0 {name=l310 lab=slb}
C {lab_pin.sym} 1420 2330 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=l312 lab=vss}
T {weak, aligns crossings} 1360 2350 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 2300 0 0 {name=Nkeep_slb_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1700 2270 0 0 {name=l313 lab=slb}
C {lab_pin.sym} 1660 2300 0 0 {name=l314 lab=sl}
C {lab_pin.sym} 1700 2330 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1700 2300 0 0 {name=l316 lab=vdd}
T {weak, aligns crossings} 1640 2350 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1960 2300 0 0 {name=Nkeep_slb_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1980 2270 0 0 {name=l317 lab=slb}
C {lab_pin.sym} 1940 2300 0 0 {name=l318 lab=sl}
C {lab_pin.sym} 1980 2330 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1980 2300 0 0 {name=l320 lab=vss}
T {weak, aligns crossings} 1920 2350 0 0 0.2 0.2 {}
C {capa.sym} 0 2540 0 0 {name=Cw_first_t value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2510 0 0 {name=l321 lab=first_t}
C {lab_pin.sym} 0 2570 0 0 {name=l322 lab=vss}
T {wire estimate} -40 2590 0 0 0.2 0.2 {}
C {capa.sym} 280 2540 0 0 {name=Cw_first_c value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 2510 0 0 {name=l323 lab=first_c}
C {lab_pin.sym} 280 2570 0 0 {name=l324 lab=vss}
T {wire estimate} 240 2590 0 0 0.2 0.2 {}
C {capa.sym} 560 2540 0 0 {name=Cw_tail value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 2510 0 0 {name=l325 lab=tail}
C {lab_pin.sym} 560 2570 0 0 {name=l326 lab=vss}
T {wire estimate} 520 2590 0 0 0.2 0.2 {}
C {capa.sym} 840 2540 0 0 {name=Cw_bias value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 2510 0 0 {name=l327 lab=bias}
C {lab_pin.sym} 840 2570 0 0 {name=l328 lab=vss}
T {wire estimate} 800 2590 0 0 0.2 0.2 {}
C {capa.sym} 1120 2540 0 0 {name=Cw_trim_bias value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 2510 0 0 {name=l329 lab=trim_bias}
C {lab_pin.sym} 1120 2570 0 0 {name=l330 lab=vss}
T {wire estimate} 1080 2590 0 0 0.2 0.2 {}
C {capa.sym} 1400 2540 0 0 {name=Cw_trimb0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 2510 0 0 {name=l331 lab=trimb0}
C {lab_pin.sym} 1400 2570 0 0 {name=l332 lab=vss}
T {wire estimate} 1360 2590 0 0 0.2 0.2 {}
C {capa.sym} 1680 2540 0 0 {name=Cw_trimb1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 2510 0 0 {name=l333 lab=trimb1}
C {lab_pin.sym} 1680 2570 0 0 {name=l334 lab=vss}
T {wire estimate} 1640 2590 0 0 0.2 0.2 {}
C {capa.sym} 1960 2540 0 0 {name=Cw_trimb2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 2510 0 0 {name=l335 lab=trimb2}
C {lab_pin.sym} 1960 2570 0 0 {name=l336 lab=vss}
T {wire estimate} 1920 2590 0 0 0.2 0.2 {}
C {capa.sym} 0 2780 0 0 {name=Cw_trimb3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2750 0 0 {name=l337 lab=trimb3}
C {lab_pin.sym} 0 2810 0 0 {name=l338 lab=vss}
T {wire estimate} -40 2830 0 0 0.2 0.2 {}
C {capa.sym} 280 2780 0 0 {name=Cw_trimb4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 2750 0 0 {name=l339 lab=trimb4}
C {lab_pin.sym} 280 2810 0 0 {name=l340 lab=vss}
T {wire estimate} 240 2830 0 0 0.2 0.2 {}
C {capa.sym} 560 2780 0 0 {name=Cw_sink0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 2750 0 0 {name=l341 lab=sink0}
C {lab_pin.sym} 560 2810 0 0 {name=l342 lab=vss}
T {wire estimate} 520 2830 0 0 0.2 0.2 {}
C {capa.sym} 840 2780 0 0 {name=Cw_sink1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 2750 0 0 {name=l343 lab=sink1}
C {lab_pin.sym} 840 2810 0 0 {name=l344 lab=vss}
T {wire estimate} 800 2830 0 0 0.2 0.2 {}
C {capa.sym} 1120 2780 0 0 {name=Cw_sink2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 2750 0 0 {name=l345 lab=sink2}
C {lab_pin.sym} 1120 2810 0 0 {name=l346 lab=vss}
T {wire estimate} 1080 2830 0 0 0.2 0.2 {}
C {capa.sym} 1400 2780 0 0 {name=Cw_sink3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 2750 0 0 {name=l347 lab=sink3}
C {lab_pin.sym} 1400 2810 0 0 {name=l348 lab=vss}
T {wire estimate} 1360 2830 0 0 0.2 0.2 {}
C {capa.sym} 1680 2780 0 0 {name=Cw_sink4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 2750 0 0 {name=l349 lab=sink4}
C {lab_pin.sym} 1680 2810 0 0 {name=l350 lab=vss}
T {wire estimate} 1640 2830 0 0 0.2 0.2 {}
C {capa.sym} 1960 2780 0 0 {name=Cw_mirror_c value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1960 2750 0 0 {name=l351 lab=mirror_c}
C {lab_pin.sym} 1960 2810 0 0 {name=l352 lab=vss}
T {wire estimate} 1920 2830 0 0 0.2 0.2 {}
C {capa.sym} 0 3020 0 0 {name=Cw_ota_c value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2990 0 0 {name=l353 lab=ota_c}
C {lab_pin.sym} 0 3050 0 0 {name=l354 lab=vss}
T {wire estimate} -40 3070 0 0 0.2 0.2 {}
C {capa.sym} 280 3020 0 0 {name=Cw_tail_c value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 280 2990 0 0 {name=l355 lab=tail_c}
C {lab_pin.sym} 280 3050 0 0 {name=l356 lab=vss}
T {wire estimate} 240 3070 0 0 0.2 0.2 {}
C {capa.sym} 560 3020 0 0 {name=Cw_mirror_t value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 560 2990 0 0 {name=l357 lab=mirror_t}
C {lab_pin.sym} 560 3050 0 0 {name=l358 lab=vss}
T {wire estimate} 520 3070 0 0 0.2 0.2 {}
C {capa.sym} 840 3020 0 0 {name=Cw_ota_t value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 2990 0 0 {name=l359 lab=ota_t}
C {lab_pin.sym} 840 3050 0 0 {name=l360 lab=vss}
T {wire estimate} 800 3070 0 0 0.2 0.2 {}
C {capa.sym} 1120 3020 0 0 {name=Cw_tail_t value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1120 2990 0 0 {name=l361 lab=tail_t}
C {lab_pin.sym} 1120 3050 0 0 {name=l362 lab=vss}
T {wire estimate} 1080 3070 0 0 0.2 0.2 {}
C {capa.sym} 1400 3020 0 0 {name=Cw_sl value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 2990 0 0 {name=l363 lab=sl}
C {lab_pin.sym} 1400 3050 0 0 {name=l364 lab=vss}
T {wire estimate} 1360 3070 0 0 0.2 0.2 {}
C {capa.sym} 1680 3020 0 0 {name=Cw_slb value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1680 2990 0 0 {name=l365 lab=slb}
C {lab_pin.sym} 1680 3050 0 0 {name=l366 lab=vss}
T {wire estimate} 1640 3070 0 0 0.2 0.2 {}
