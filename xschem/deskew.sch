v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=sl_delayed}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=code0}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 0 0 0 {name=p6 lab=code4}
C {opin.sym} -400 40 0 0 {name=p7 lab=sl_copy}
C {opin.sym} -400 80 0 0 {name=p8 lab=slb_copy}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
T {Every code bit sits on nodes of both edge directions, so its rising and falling steps match. The capacitors are two units wherever the bit allows, so doubled wire loads on their bottom plates move the weights less.} -420 -420 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 0 0 0 {name=Npi model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sl_delayed}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, light wire load} -40 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 0 0 0 {name=Nni model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=sl_delayed}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
T {input inverter, light wire load} 180 50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 440 0 0 0 {name=Np1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vdd}
T {4 fins: edge into R and switched C} 400 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 660 0 0 0 {name=Nn1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
T {4 fins: edge into R and switched C} 620 50 0 0 0.2 0.2 {}
C {res.sym} 880 0 0 0 {name=R1 value="\{6k*res_scale\}"}
C {lab_pin.sym} 880 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 880 30 0 0 {name=l18 lab=n1}
T {6k: step per fF with C} 840 50 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=C1_4a value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1100 30 0 0 {name=l20 lab=m1_4a}
T {code4: two units, twice on n1 to n4} 1060 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1320 0 0 0 {name=Ns1_4a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1340 -30 0 0 {name=l21 lab=m1_4a}
C {lab_pin.sym} 1300 0 0 0 {name=l22 lab=code4}
C {lab_pin.sym} 1340 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l24 lab=vss}
T {2 fins for two units} 1280 50 0 0 0.2 0.2 {}
C {capa.sym} 1540 0 0 0 {name=C1_4b value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 1540 -30 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1540 30 0 0 {name=l26 lab=m1_4b}
T {code4: two units, twice on n1 to n4} 1500 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 220 0 0 {name=Ns1_4b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=m1_4b}
C {lab_pin.sym} -20 220 0 0 {name=l28 lab=code4}
C {lab_pin.sym} 20 250 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l30 lab=vss}
T {2 fins for two units} -40 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 220 0 0 {name=Np2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 240 190 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 200 220 0 0 {name=l32 lab=n1}
C {lab_pin.sym} 240 250 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=vdd}
T {4 fins: edge into R and switched C} 180 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 440 220 0 0 {name=Nn2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 460 190 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 420 220 0 0 {name=l36 lab=n1}
C {lab_pin.sym} 460 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 460 220 0 0 {name=l38 lab=vss}
T {4 fins: edge into R and switched C} 400 270 0 0 0.2 0.2 {}
C {res.sym} 660 220 0 0 {name=R2 value="\{6k*res_scale\}"}
C {lab_pin.sym} 660 190 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 660 250 0 0 {name=l40 lab=n2}
T {6k: step per fF with C} 620 270 0 0 0.2 0.2 {}
C {capa.sym} 880 220 0 0 {name=C2_4a value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 880 190 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 880 250 0 0 {name=l42 lab=m2_4a}
T {code4: two units, twice on n1 to n4} 840 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1100 220 0 0 {name=Ns2_4a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1120 190 0 0 {name=l43 lab=m2_4a}
C {lab_pin.sym} 1080 220 0 0 {name=l44 lab=code4}
C {lab_pin.sym} 1120 250 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1120 220 0 0 {name=l46 lab=vss}
T {2 fins for two units} 1060 270 0 0 0.2 0.2 {}
C {capa.sym} 1320 220 0 0 {name=C2_4b value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 1320 250 0 0 {name=l48 lab=m2_4b}
T {code4: two units, twice on n1 to n4} 1280 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1540 220 0 0 {name=Ns2_4b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1560 190 0 0 {name=l49 lab=m2_4b}
C {lab_pin.sym} 1520 220 0 0 {name=l50 lab=code4}
C {lab_pin.sym} 1560 250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1560 220 0 0 {name=l52 lab=vss}
T {2 fins for two units} 1500 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 440 0 0 {name=Nbp2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 410 0 0 {name=l53 lab=u2}
C {lab_pin.sym} -20 440 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l56 lab=vdd}
T {restore, each node swings fully} -40 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 440 0 0 {name=Nbn2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 410 0 0 {name=l57 lab=u2}
C {lab_pin.sym} 200 440 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 240 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l60 lab=vss}
T {restore, each node swings fully} 180 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} 440 440 0 0 {name=Np3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 460 410 0 0 {name=l61 lab=d3}
C {lab_pin.sym} 420 440 0 0 {name=l62 lab=u2}
C {lab_pin.sym} 460 470 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 460 440 0 0 {name=l64 lab=vdd}
T {4 fins: edge into R and switched C} 400 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 660 440 0 0 {name=Nn3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 410 0 0 {name=l65 lab=d3}
C {lab_pin.sym} 640 440 0 0 {name=l66 lab=u2}
C {lab_pin.sym} 680 470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 680 440 0 0 {name=l68 lab=vss}
T {4 fins: edge into R and switched C} 620 490 0 0 0.2 0.2 {}
C {res.sym} 880 440 0 0 {name=R3 value="\{6k*res_scale\}"}
C {lab_pin.sym} 880 410 0 0 {name=l69 lab=d3}
C {lab_pin.sym} 880 470 0 0 {name=l70 lab=n3}
T {6k: step per fF with C} 840 490 0 0 0.2 0.2 {}
C {capa.sym} 1100 440 0 0 {name=C3_4a value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 1100 410 0 0 {name=l71 lab=n3}
C {lab_pin.sym} 1100 470 0 0 {name=l72 lab=m3_4a}
T {code4: two units, twice on n1 to n4} 1060 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1320 440 0 0 {name=Ns3_4a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1340 410 0 0 {name=l73 lab=m3_4a}
C {lab_pin.sym} 1300 440 0 0 {name=l74 lab=code4}
C {lab_pin.sym} 1340 470 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1340 440 0 0 {name=l76 lab=vss}
T {2 fins for two units} 1280 490 0 0 0.2 0.2 {}
C {capa.sym} 1540 440 0 0 {name=C3_4b value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 1540 410 0 0 {name=l77 lab=n3}
C {lab_pin.sym} 1540 470 0 0 {name=l78 lab=m3_4b}
T {code4: two units, twice on n1 to n4} 1500 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 660 0 0 {name=Ns3_4b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 630 0 0 {name=l79 lab=m3_4b}
C {lab_pin.sym} -20 660 0 0 {name=l80 lab=code4}
C {lab_pin.sym} 20 690 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l82 lab=vss}
T {2 fins for two units} -40 710 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 660 0 0 {name=Np4 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 240 630 0 0 {name=l83 lab=d4}
C {lab_pin.sym} 200 660 0 0 {name=l84 lab=n3}
C {lab_pin.sym} 240 690 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 240 660 0 0 {name=l86 lab=vdd}
T {4 fins: edge into R and switched C} 180 710 0 0 0.2 0.2 {}
C {devices/nfet.sym} 440 660 0 0 {name=Nn4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 460 630 0 0 {name=l87 lab=d4}
C {lab_pin.sym} 420 660 0 0 {name=l88 lab=n3}
C {lab_pin.sym} 460 690 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 460 660 0 0 {name=l90 lab=vss}
T {4 fins: edge into R and switched C} 400 710 0 0 0.2 0.2 {}
C {res.sym} 660 660 0 0 {name=R4 value="\{6k*res_scale\}"}
C {lab_pin.sym} 660 630 0 0 {name=l91 lab=d4}
C {lab_pin.sym} 660 690 0 0 {name=l92 lab=n4}
T {6k: step per fF with C} 620 710 0 0 0.2 0.2 {}
C {capa.sym} 880 660 0 0 {name=C4_4a value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 880 630 0 0 {name=l93 lab=n4}
C {lab_pin.sym} 880 690 0 0 {name=l94 lab=m4_4a}
T {code4: two units, twice on n1 to n4} 840 710 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1100 660 0 0 {name=Ns4_4a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1120 630 0 0 {name=l95 lab=m4_4a}
C {lab_pin.sym} 1080 660 0 0 {name=l96 lab=code4}
C {lab_pin.sym} 1120 690 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1120 660 0 0 {name=l98 lab=vss}
T {2 fins for two units} 1060 710 0 0 0.2 0.2 {}
C {capa.sym} 1320 660 0 0 {name=C4_4b value="\{0.8769f*cap_scale\}"}
C {lab_pin.sym} 1320 630 0 0 {name=l99 lab=n4}
C {lab_pin.sym} 1320 690 0 0 {name=l100 lab=m4_4b}
T {code4: two units, twice on n1 to n4} 1280 710 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1540 660 0 0 {name=Ns4_4b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1560 630 0 0 {name=l101 lab=m4_4b}
C {lab_pin.sym} 1520 660 0 0 {name=l102 lab=code4}
C {lab_pin.sym} 1560 690 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1560 660 0 0 {name=l104 lab=vss}
T {2 fins for two units} 1500 710 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 880 0 0 {name=Nbp4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 850 0 0 {name=l105 lab=u4}
C {lab_pin.sym} -20 880 0 0 {name=l106 lab=n4}
C {lab_pin.sym} 20 910 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l108 lab=vdd}
T {restore, each node swings fully} -40 930 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 880 0 0 {name=Nbn4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 850 0 0 {name=l109 lab=u4}
C {lab_pin.sym} 200 880 0 0 {name=l110 lab=n4}
C {lab_pin.sym} 240 910 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l112 lab=vss}
T {restore, each node swings fully} 180 930 0 0 0.2 0.2 {}
C {devices/pfet.sym} 440 880 0 0 {name=Np5 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 460 850 0 0 {name=l113 lab=d5}
C {lab_pin.sym} 420 880 0 0 {name=l114 lab=u4}
C {lab_pin.sym} 460 910 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 460 880 0 0 {name=l116 lab=vdd}
T {4 fins: edge into R and switched C} 400 930 0 0 0.2 0.2 {}
C {devices/nfet.sym} 660 880 0 0 {name=Nn5 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 850 0 0 {name=l117 lab=d5}
C {lab_pin.sym} 640 880 0 0 {name=l118 lab=u4}
C {lab_pin.sym} 680 910 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 680 880 0 0 {name=l120 lab=vss}
T {4 fins: edge into R and switched C} 620 930 0 0 0.2 0.2 {}
C {res.sym} 880 880 0 0 {name=R5 value="\{6k*res_scale\}"}
C {lab_pin.sym} 880 850 0 0 {name=l121 lab=d5}
C {lab_pin.sym} 880 910 0 0 {name=l122 lab=n5}
T {6k: step per fF with C} 840 930 0 0 0.2 0.2 {}
C {capa.sym} 1100 880 0 0 {name=C5_3 value="\{0.8685f*cap_scale\}"}
C {lab_pin.sym} 1100 850 0 0 {name=l123 lab=n5}
C {lab_pin.sym} 1100 910 0 0 {name=l124 lab=m5_3}
T {code3: two units on each of n5 to n8} 1060 930 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1320 880 0 0 {name=Ns5_3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1340 850 0 0 {name=l125 lab=m5_3}
C {lab_pin.sym} 1300 880 0 0 {name=l126 lab=code3}
C {lab_pin.sym} 1340 910 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1340 880 0 0 {name=l128 lab=vss}
T {2 fins for two units} 1280 930 0 0 0.2 0.2 {}
C {capa.sym} 1540 880 0 0 {name=C5_2 value="\{0.9529f*cap_scale\}"}
C {lab_pin.sym} 1540 850 0 0 {name=l129 lab=n5}
C {lab_pin.sym} 1540 910 0 0 {name=l130 lab=m5_2}
T {code2: two units, n5 and n7 weigh 8 % less} 1500 930 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1100 0 0 {name=Ns5_2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l131 lab=m5_2}
C {lab_pin.sym} -20 1100 0 0 {name=l132 lab=code2}
C {lab_pin.sym} 20 1130 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l134 lab=vss}
T {2 fins for two units} -40 1150 0 0 0.2 0.2 {}
C {capa.sym} 220 1100 0 0 {name=C5_0 value="\{0.2880f*cap_scale\}"}
C {lab_pin.sym} 220 1070 0 0 {name=l135 lab=n5}
C {lab_pin.sym} 220 1130 0 0 {name=l136 lab=m5_0}
T {code0: half a unit on n5, half on n6} 180 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 440 1100 0 0 {name=Ns5_0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 460 1070 0 0 {name=l137 lab=m5_0}
C {lab_pin.sym} 420 1100 0 0 {name=l138 lab=code0}
C {lab_pin.sym} 460 1130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 460 1100 0 0 {name=l140 lab=vss}
T {smallest switch} 400 1150 0 0 0.2 0.2 {}
C {devices/pfet.sym} 660 1100 0 0 {name=Np6 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 1070 0 0 {name=l141 lab=d6}
C {lab_pin.sym} 640 1100 0 0 {name=l142 lab=n5}
C {lab_pin.sym} 680 1130 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 680 1100 0 0 {name=l144 lab=vdd}
T {4 fins: edge into R and switched C} 620 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 880 1100 0 0 {name=Nn6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 900 1070 0 0 {name=l145 lab=d6}
C {lab_pin.sym} 860 1100 0 0 {name=l146 lab=n5}
C {lab_pin.sym} 900 1130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 900 1100 0 0 {name=l148 lab=vss}
T {4 fins: edge into R and switched C} 840 1150 0 0 0.2 0.2 {}
C {res.sym} 1100 1100 0 0 {name=R6 value="\{6k*res_scale\}"}
C {lab_pin.sym} 1100 1070 0 0 {name=l149 lab=d6}
C {lab_pin.sym} 1100 1130 0 0 {name=l150 lab=n6}
T {6k: step per fF with C} 1060 1150 0 0 0.2 0.2 {}
C {capa.sym} 1320 1100 0 0 {name=C6_3 value="\{0.8685f*cap_scale\}"}
C {lab_pin.sym} 1320 1070 0 0 {name=l151 lab=n6}
C {lab_pin.sym} 1320 1130 0 0 {name=l152 lab=m6_3}
T {code3: two units on each of n5 to n8} 1280 1150 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1540 1100 0 0 {name=Ns6_3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1560 1070 0 0 {name=l153 lab=m6_3}
C {lab_pin.sym} 1520 1100 0 0 {name=l154 lab=code3}
C {lab_pin.sym} 1560 1130 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1560 1100 0 0 {name=l156 lab=vss}
T {2 fins for two units} 1500 1150 0 0 0.2 0.2 {}
C {capa.sym} 0 1320 0 0 {name=C6_0 value="\{0.2880f*cap_scale\}"}
C {lab_pin.sym} 0 1290 0 0 {name=l157 lab=n6}
C {lab_pin.sym} 0 1350 0 0 {name=l158 lab=m6_0}
T {code0: half a unit on n5, half on n6} -40 1370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1320 0 0 {name=Ns6_0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 240 1290 0 0 {name=l159 lab=m6_0}
C {lab_pin.sym} 200 1320 0 0 {name=l160 lab=code0}
C {lab_pin.sym} 240 1350 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 240 1320 0 0 {name=l162 lab=vss}
T {smallest switch} 180 1370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 440 1320 0 0 {name=Nbp6 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 460 1290 0 0 {name=l163 lab=u6}
C {lab_pin.sym} 420 1320 0 0 {name=l164 lab=n6}
C {lab_pin.sym} 460 1350 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 460 1320 0 0 {name=l166 lab=vdd}
T {restore, each node swings fully} 400 1370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 660 1320 0 0 {name=Nbn6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 1290 0 0 {name=l167 lab=u6}
C {lab_pin.sym} 640 1320 0 0 {name=l168 lab=n6}
C {lab_pin.sym} 680 1350 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 680 1320 0 0 {name=l170 lab=vss}
T {restore, each node swings fully} 620 1370 0 0 0.2 0.2 {}
C {devices/pfet.sym} 880 1320 0 0 {name=Np7 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 900 1290 0 0 {name=l171 lab=d7}
C {lab_pin.sym} 860 1320 0 0 {name=l172 lab=u6}
C {lab_pin.sym} 900 1350 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 900 1320 0 0 {name=l174 lab=vdd}
T {4 fins: edge into R and switched C} 840 1370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1100 1320 0 0 {name=Nn7 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1120 1290 0 0 {name=l175 lab=d7}
C {lab_pin.sym} 1080 1320 0 0 {name=l176 lab=u6}
C {lab_pin.sym} 1120 1350 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1120 1320 0 0 {name=l178 lab=vss}
T {4 fins: edge into R and switched C} 1060 1370 0 0 0.2 0.2 {}
C {res.sym} 1320 1320 0 0 {name=R7 value="\{6k*res_scale\}"}
C {lab_pin.sym} 1320 1290 0 0 {name=l179 lab=d7}
C {lab_pin.sym} 1320 1350 0 0 {name=l180 lab=n7}
T {6k: step per fF with C} 1280 1370 0 0 0.2 0.2 {}
C {capa.sym} 1540 1320 0 0 {name=C7_3 value="\{0.8685f*cap_scale\}"}
C {lab_pin.sym} 1540 1290 0 0 {name=l181 lab=n7}
C {lab_pin.sym} 1540 1350 0 0 {name=l182 lab=m7_3}
T {code3: two units on each of n5 to n8} 1500 1370 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1540 0 0 {name=Ns7_3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1510 0 0 {name=l183 lab=m7_3}
C {lab_pin.sym} -20 1540 0 0 {name=l184 lab=code3}
C {lab_pin.sym} 20 1570 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l186 lab=vss}
T {2 fins for two units} -40 1590 0 0 0.2 0.2 {}
C {capa.sym} 220 1540 0 0 {name=C7_2 value="\{0.9529f*cap_scale\}"}
C {lab_pin.sym} 220 1510 0 0 {name=l187 lab=n7}
C {lab_pin.sym} 220 1570 0 0 {name=l188 lab=m7_2}
T {code2: two units, n5 and n7 weigh 8 % less} 180 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 440 1540 0 0 {name=Ns7_2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 460 1510 0 0 {name=l189 lab=m7_2}
C {lab_pin.sym} 420 1540 0 0 {name=l190 lab=code2}
C {lab_pin.sym} 460 1570 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 460 1540 0 0 {name=l192 lab=vss}
T {2 fins for two units} 400 1590 0 0 0.2 0.2 {}
C {capa.sym} 660 1540 0 0 {name=C7_1 value="\{0.5050f*cap_scale\}"}
C {lab_pin.sym} 660 1510 0 0 {name=l193 lab=n7}
C {lab_pin.sym} 660 1570 0 0 {name=l194 lab=m7_1}
T {code1: one unit on n7, one on n8} 620 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 880 1540 0 0 {name=Ns7_1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 900 1510 0 0 {name=l195 lab=m7_1}
C {lab_pin.sym} 860 1540 0 0 {name=l196 lab=code1}
C {lab_pin.sym} 900 1570 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 900 1540 0 0 {name=l198 lab=vss}
T {1 fin for one unit} 840 1590 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1100 1540 0 0 {name=Np8 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1120 1510 0 0 {name=l199 lab=d8}
C {lab_pin.sym} 1080 1540 0 0 {name=l200 lab=n7}
C {lab_pin.sym} 1120 1570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1120 1540 0 0 {name=l202 lab=vdd}
T {4 fins: edge into R and switched C} 1060 1590 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1320 1540 0 0 {name=Nn8 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1340 1510 0 0 {name=l203 lab=d8}
C {lab_pin.sym} 1300 1540 0 0 {name=l204 lab=n7}
C {lab_pin.sym} 1340 1570 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1340 1540 0 0 {name=l206 lab=vss}
T {4 fins: edge into R and switched C} 1280 1590 0 0 0.2 0.2 {}
C {res.sym} 1540 1540 0 0 {name=R8 value="\{6k*res_scale\}"}
C {lab_pin.sym} 1540 1510 0 0 {name=l207 lab=d8}
C {lab_pin.sym} 1540 1570 0 0 {name=l208 lab=n8}
T {6k: step per fF with C} 1500 1590 0 0 0.2 0.2 {}
C {capa.sym} 0 1760 0 0 {name=C8_3 value="\{0.8685f*cap_scale\}"}
C {lab_pin.sym} 0 1730 0 0 {name=l209 lab=n8}
C {lab_pin.sym} 0 1790 0 0 {name=l210 lab=m8_3}
T {code3: two units on each of n5 to n8} -40 1810 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1760 0 0 {name=Ns8_3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 1730 0 0 {name=l211 lab=m8_3}
C {lab_pin.sym} 200 1760 0 0 {name=l212 lab=code3}
C {lab_pin.sym} 240 1790 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 240 1760 0 0 {name=l214 lab=vss}
T {2 fins for two units} 180 1810 0 0 0.2 0.2 {}
C {capa.sym} 440 1760 0 0 {name=C8_1 value="\{0.5050f*cap_scale\}"}
C {lab_pin.sym} 440 1730 0 0 {name=l215 lab=n8}
C {lab_pin.sym} 440 1790 0 0 {name=l216 lab=m8_1}
T {code1: one unit on n7, one on n8} 400 1810 0 0 0.2 0.2 {}
C {devices/nfet.sym} 660 1760 0 0 {name=Ns8_1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 1730 0 0 {name=l217 lab=m8_1}
C {lab_pin.sym} 640 1760 0 0 {name=l218 lab=code1}
C {lab_pin.sym} 680 1790 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 680 1760 0 0 {name=l220 lab=vss}
T {1 fin for one unit} 620 1810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 880 1760 0 0 {name=Npr model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 900 1730 0 0 {name=l221 lab=xb}
C {lab_pin.sym} 860 1760 0 0 {name=l222 lab=n8}
C {lab_pin.sym} 900 1790 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 900 1760 0 0 {name=l224 lab=vdd}
T {output restore} 840 1810 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1100 1760 0 0 {name=Nnr model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1120 1730 0 0 {name=l225 lab=xb}
C {lab_pin.sym} 1080 1760 0 0 {name=l226 lab=n8}
C {lab_pin.sym} 1120 1790 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1120 1760 0 0 {name=l228 lab=vss}
T {output restore} 1060 1810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1320 1760 0 0 {name=Npb model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1340 1730 0 0 {name=l229 lab=x}
C {lab_pin.sym} 1300 1760 0 0 {name=l230 lab=xb}
C {lab_pin.sym} 1340 1790 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1340 1760 0 0 {name=l232 lab=vdd}
T {buffer to both outputs} 1280 1810 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1540 1760 0 0 {name=Nnb model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1560 1730 0 0 {name=l233 lab=x}
C {lab_pin.sym} 1520 1760 0 0 {name=l234 lab=xb}
C {lab_pin.sym} 1560 1790 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1560 1760 0 0 {name=l236 lab=vss}
T {buffer to both outputs} 1500 1810 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1980 0 0 {name=Npo model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1950 0 0 {name=l237 lab=slb_copy}
C {lab_pin.sym} -20 1980 0 0 {name=l238 lab=x}
C {lab_pin.sym} 20 2010 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l240 lab=vdd}
T {slb_copy driver} -40 2030 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1980 0 0 {name=Nno model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 240 1950 0 0 {name=l241 lab=slb_copy}
C {lab_pin.sym} 200 1980 0 0 {name=l242 lab=x}
C {lab_pin.sym} 240 2010 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 240 1980 0 0 {name=l244 lab=vss}
T {slb_copy driver} 180 2030 0 0 0.2 0.2 {}
C {devices/nfet.sym} 440 1980 0 0 {name=Ntn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 460 1950 0 0 {name=l245 lab=x}
C {lab_pin.sym} 420 1980 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 460 2010 0 0 {name=l247 lab=sl_copy}
C {lab_pin.sym} 460 1980 0 0 {name=l248 lab=vss}
T {pass gate matches the slb inverter} 400 2030 0 0 0.2 0.2 {}
T {2 fins: a short low half-period reaches 10 % at ss with doubled wires} 400 2060 0 0 0.2 0.2 {}
C {devices/pfet.sym} 660 1980 0 0 {name=Ntp model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 1950 0 0 {name=l249 lab=x}
C {lab_pin.sym} 640 1980 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 680 2010 0 0 {name=l251 lab=sl_copy}
C {lab_pin.sym} 680 1980 0 0 {name=l252 lab=vdd}
T {3 fins: PMOS half of the pass gate} 620 2030 0 0 0.2 0.2 {}
C {capa.sym} 880 1980 0 0 {name=Cw_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 880 1950 0 0 {name=l253 lab=a}
C {lab_pin.sym} 880 2010 0 0 {name=l254 lab=vss}
T {wire} 840 2030 0 0 0.2 0.2 {}
C {capa.sym} 1100 1980 0 0 {name=Cw_d1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 1950 0 0 {name=l255 lab=d1}
C {lab_pin.sym} 1100 2010 0 0 {name=l256 lab=vss}
T {wire} 1060 2030 0 0 0.2 0.2 {}
C {capa.sym} 1320 1980 0 0 {name=Cw_n1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 1950 0 0 {name=l257 lab=n1}
C {lab_pin.sym} 1320 2010 0 0 {name=l258 lab=vss}
T {wire} 1280 2030 0 0 0.2 0.2 {}
C {capa.sym} 1540 1980 0 0 {name=Cw_m1_4a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1540 1950 0 0 {name=l259 lab=m1_4a}
C {lab_pin.sym} 1540 2010 0 0 {name=l260 lab=vss}
T {wire} 1500 2030 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cw_m1_4b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l261 lab=m1_4b}
C {lab_pin.sym} 0 2230 0 0 {name=l262 lab=vss}
T {wire} -40 2250 0 0 0.2 0.2 {}
C {capa.sym} 220 2200 0 0 {name=Cw_d2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 220 2170 0 0 {name=l263 lab=d2}
C {lab_pin.sym} 220 2230 0 0 {name=l264 lab=vss}
T {wire} 180 2250 0 0 0.2 0.2 {}
C {capa.sym} 440 2200 0 0 {name=Cw_n2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 440 2170 0 0 {name=l265 lab=n2}
C {lab_pin.sym} 440 2230 0 0 {name=l266 lab=vss}
T {wire} 400 2250 0 0 0.2 0.2 {}
C {capa.sym} 660 2200 0 0 {name=Cw_m2_4a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 660 2170 0 0 {name=l267 lab=m2_4a}
C {lab_pin.sym} 660 2230 0 0 {name=l268 lab=vss}
T {wire} 620 2250 0 0 0.2 0.2 {}
C {capa.sym} 880 2200 0 0 {name=Cw_m2_4b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 880 2170 0 0 {name=l269 lab=m2_4b}
C {lab_pin.sym} 880 2230 0 0 {name=l270 lab=vss}
T {wire} 840 2250 0 0 0.2 0.2 {}
C {capa.sym} 1100 2200 0 0 {name=Cw_u2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 2170 0 0 {name=l271 lab=u2}
C {lab_pin.sym} 1100 2230 0 0 {name=l272 lab=vss}
T {wire} 1060 2250 0 0 0.2 0.2 {}
C {capa.sym} 1320 2200 0 0 {name=Cw_d3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 2170 0 0 {name=l273 lab=d3}
C {lab_pin.sym} 1320 2230 0 0 {name=l274 lab=vss}
T {wire} 1280 2250 0 0 0.2 0.2 {}
C {capa.sym} 1540 2200 0 0 {name=Cw_n3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1540 2170 0 0 {name=l275 lab=n3}
C {lab_pin.sym} 1540 2230 0 0 {name=l276 lab=vss}
T {wire} 1500 2250 0 0 0.2 0.2 {}
C {capa.sym} 0 2420 0 0 {name=Cw_m3_4a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2390 0 0 {name=l277 lab=m3_4a}
C {lab_pin.sym} 0 2450 0 0 {name=l278 lab=vss}
T {wire} -40 2470 0 0 0.2 0.2 {}
C {capa.sym} 220 2420 0 0 {name=Cw_m3_4b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 220 2390 0 0 {name=l279 lab=m3_4b}
C {lab_pin.sym} 220 2450 0 0 {name=l280 lab=vss}
T {wire} 180 2470 0 0 0.2 0.2 {}
C {capa.sym} 440 2420 0 0 {name=Cw_d4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 440 2390 0 0 {name=l281 lab=d4}
C {lab_pin.sym} 440 2450 0 0 {name=l282 lab=vss}
T {wire} 400 2470 0 0 0.2 0.2 {}
C {capa.sym} 660 2420 0 0 {name=Cw_n4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 660 2390 0 0 {name=l283 lab=n4}
C {lab_pin.sym} 660 2450 0 0 {name=l284 lab=vss}
T {wire} 620 2470 0 0 0.2 0.2 {}
C {capa.sym} 880 2420 0 0 {name=Cw_m4_4a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 880 2390 0 0 {name=l285 lab=m4_4a}
C {lab_pin.sym} 880 2450 0 0 {name=l286 lab=vss}
T {wire} 840 2470 0 0 0.2 0.2 {}
C {capa.sym} 1100 2420 0 0 {name=Cw_m4_4b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 2390 0 0 {name=l287 lab=m4_4b}
C {lab_pin.sym} 1100 2450 0 0 {name=l288 lab=vss}
T {wire} 1060 2470 0 0 0.2 0.2 {}
C {capa.sym} 1320 2420 0 0 {name=Cw_u4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 2390 0 0 {name=l289 lab=u4}
C {lab_pin.sym} 1320 2450 0 0 {name=l290 lab=vss}
T {wire} 1280 2470 0 0 0.2 0.2 {}
C {capa.sym} 1540 2420 0 0 {name=Cw_d5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1540 2390 0 0 {name=l291 lab=d5}
C {lab_pin.sym} 1540 2450 0 0 {name=l292 lab=vss}
T {wire} 1500 2470 0 0 0.2 0.2 {}
C {capa.sym} 0 2640 0 0 {name=Cw_n5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2610 0 0 {name=l293 lab=n5}
C {lab_pin.sym} 0 2670 0 0 {name=l294 lab=vss}
T {wire} -40 2690 0 0 0.2 0.2 {}
C {capa.sym} 220 2640 0 0 {name=Cw_m5_3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 220 2610 0 0 {name=l295 lab=m5_3}
C {lab_pin.sym} 220 2670 0 0 {name=l296 lab=vss}
T {wire} 180 2690 0 0 0.2 0.2 {}
C {capa.sym} 440 2640 0 0 {name=Cw_m5_2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 440 2610 0 0 {name=l297 lab=m5_2}
C {lab_pin.sym} 440 2670 0 0 {name=l298 lab=vss}
T {wire} 400 2690 0 0 0.2 0.2 {}
C {capa.sym} 660 2640 0 0 {name=Cw_m5_0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 660 2610 0 0 {name=l299 lab=m5_0}
C {lab_pin.sym} 660 2670 0 0 {name=l300 lab=vss}
T {wire} 620 2690 0 0 0.2 0.2 {}
C {capa.sym} 880 2640 0 0 {name=Cw_d6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 880 2610 0 0 {name=l301 lab=d6}
C {lab_pin.sym} 880 2670 0 0 {name=l302 lab=vss}
T {wire} 840 2690 0 0 0.2 0.2 {}
C {capa.sym} 1100 2640 0 0 {name=Cw_n6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 2610 0 0 {name=l303 lab=n6}
C {lab_pin.sym} 1100 2670 0 0 {name=l304 lab=vss}
T {wire} 1060 2690 0 0 0.2 0.2 {}
C {capa.sym} 1320 2640 0 0 {name=Cw_m6_3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 2610 0 0 {name=l305 lab=m6_3}
C {lab_pin.sym} 1320 2670 0 0 {name=l306 lab=vss}
T {wire} 1280 2690 0 0 0.2 0.2 {}
C {capa.sym} 1540 2640 0 0 {name=Cw_m6_0 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1540 2610 0 0 {name=l307 lab=m6_0}
C {lab_pin.sym} 1540 2670 0 0 {name=l308 lab=vss}
T {wire} 1500 2690 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=Cw_u6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l309 lab=u6}
C {lab_pin.sym} 0 2890 0 0 {name=l310 lab=vss}
T {wire} -40 2910 0 0 0.2 0.2 {}
C {capa.sym} 220 2860 0 0 {name=Cw_d7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 220 2830 0 0 {name=l311 lab=d7}
C {lab_pin.sym} 220 2890 0 0 {name=l312 lab=vss}
T {wire} 180 2910 0 0 0.2 0.2 {}
C {capa.sym} 440 2860 0 0 {name=Cw_n7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 440 2830 0 0 {name=l313 lab=n7}
C {lab_pin.sym} 440 2890 0 0 {name=l314 lab=vss}
T {wire} 400 2910 0 0 0.2 0.2 {}
C {capa.sym} 660 2860 0 0 {name=Cw_m7_3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 660 2830 0 0 {name=l315 lab=m7_3}
C {lab_pin.sym} 660 2890 0 0 {name=l316 lab=vss}
T {wire} 620 2910 0 0 0.2 0.2 {}
C {capa.sym} 880 2860 0 0 {name=Cw_m7_2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 880 2830 0 0 {name=l317 lab=m7_2}
C {lab_pin.sym} 880 2890 0 0 {name=l318 lab=vss}
T {wire} 840 2910 0 0 0.2 0.2 {}
C {capa.sym} 1100 2860 0 0 {name=Cw_m7_1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1100 2830 0 0 {name=l319 lab=m7_1}
C {lab_pin.sym} 1100 2890 0 0 {name=l320 lab=vss}
T {wire} 1060 2910 0 0 0.2 0.2 {}
C {capa.sym} 1320 2860 0 0 {name=Cw_d8 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 2830 0 0 {name=l321 lab=d8}
C {lab_pin.sym} 1320 2890 0 0 {name=l322 lab=vss}
T {wire} 1280 2910 0 0 0.2 0.2 {}
C {capa.sym} 1540 2860 0 0 {name=Cw_n8 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1540 2830 0 0 {name=l323 lab=n8}
C {lab_pin.sym} 1540 2890 0 0 {name=l324 lab=vss}
T {wire} 1500 2910 0 0 0.2 0.2 {}
C {capa.sym} 0 3080 0 0 {name=Cw_m8_3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 3050 0 0 {name=l325 lab=m8_3}
C {lab_pin.sym} 0 3110 0 0 {name=l326 lab=vss}
T {wire} -40 3130 0 0 0.2 0.2 {}
C {capa.sym} 220 3080 0 0 {name=Cw_m8_1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 220 3050 0 0 {name=l327 lab=m8_1}
C {lab_pin.sym} 220 3110 0 0 {name=l328 lab=vss}
T {wire} 180 3130 0 0 0.2 0.2 {}
C {capa.sym} 440 3080 0 0 {name=Cw_x value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 440 3050 0 0 {name=l329 lab=x}
C {lab_pin.sym} 440 3110 0 0 {name=l330 lab=vss}
T {wire} 400 3130 0 0 0.2 0.2 {}
C {capa.sym} 660 3080 0 0 {name=Cw_xb value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 660 3050 0 0 {name=l331 lab=xb}
C {lab_pin.sym} 660 3110 0 0 {name=l332 lab=vss}
T {wire} 620 3130 0 0 0.2 0.2 {}
