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
T {Eight loaded stages, each a 2-fin inverter into 6 kohm and its switched capacitors.} -420 -420 0 0 0.2 0.2 {}
T {Each bit sits on two neighbouring stages, one rising and one falling, so rising and falling steps match.} -420 -390 0 0 0.2 0.2 {}
T {An isolating inverter after every pair keeps one slow node from stretching the next pair.} -420 -360 0 0 0.2 0.2 {}
T {The resistors set most of the delay, which narrows the step spread from ss to ff.} -420 -330 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 0 0 0 {name=Nentry_p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=entry}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sl_delayed}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {P-heavy: cancels the chain skew} -40 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=Nentry_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=entry}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=sl_delayed}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {P-heavy: cancels the chain skew} -40 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 240 0 0 0 {name=Ndrive1_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=drive1}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=entry}
C {lab_pin.sym} 260 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=vdd}
T {2 fins: R sets the drive} 200 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 240 200 0 0 {name=Ndrive1_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 260 170 0 0 {name=l13 lab=drive1}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=entry}
C {lab_pin.sym} 260 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l16 lab=vss}
T {2 fins: R sets the drive} 200 250 0 0 0.2 0.2 {}
C {res.sym} 240 600 0 0 {name=Rstage1 value="\{6k*res_scale\}"}
C {lab_pin.sym} 240 570 0 0 {name=l17 lab=drive1}
C {lab_pin.sym} 240 630 0 0 {name=l18 lab=stage1}
T {6k: RC sets the step} 200 650 0 0 0.2 0.2 {}
C {capa.sym} 240 900 0 0 {name=Cbit4a value="\{1.244f*cap_scale\}"}
C {lab_pin.sym} 240 870 0 0 {name=l19 lab=stage1}
C {lab_pin.sym} 240 930 0 0 {name=l20 lab=plate4a}
T {code4: 16 units on four nodes} 200 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 240 1150 0 0 {name=Nswitch4a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 260 1120 0 0 {name=l21 lab=plate4a}
C {lab_pin.sym} 220 1150 0 0 {name=l22 lab=code4}
C {lab_pin.sym} 260 1180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 260 1150 0 0 {name=l24 lab=vss}
T {3 fins carry the node current} 200 1200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 480 0 0 0 {name=Ndrive2_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=drive2}
C {lab_pin.sym} 460 0 0 0 {name=l26 lab=stage1}
C {lab_pin.sym} 500 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l28 lab=vdd}
T {2 fins: R sets the drive} 440 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 200 0 0 {name=Ndrive2_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 170 0 0 {name=l29 lab=drive2}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=stage1}
C {lab_pin.sym} 500 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=vss}
T {2 fins: R sets the drive} 440 250 0 0 0.2 0.2 {}
C {res.sym} 480 600 0 0 {name=Rstage2 value="\{6k*res_scale\}"}
C {lab_pin.sym} 480 570 0 0 {name=l33 lab=drive2}
C {lab_pin.sym} 480 630 0 0 {name=l34 lab=stage2}
T {6k: RC sets the step} 440 650 0 0 0.2 0.2 {}
C {capa.sym} 480 900 0 0 {name=Cbit4b value="\{1.244f*cap_scale\}"}
C {lab_pin.sym} 480 870 0 0 {name=l35 lab=stage2}
C {lab_pin.sym} 480 930 0 0 {name=l36 lab=plate4b}
T {code4: 16 units on four nodes} 440 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 1150 0 0 {name=Nswitch4b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 500 1120 0 0 {name=l37 lab=plate4b}
C {lab_pin.sym} 460 1150 0 0 {name=l38 lab=code4}
C {lab_pin.sym} 500 1180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 500 1150 0 0 {name=l40 lab=vss}
T {3 fins carry the node current} 440 1200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 0 0 0 {name=Nisolate1_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l41 lab=isolated1}
C {lab_pin.sym} 700 0 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 740 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l44 lab=vdd}
T {2 fins: sharp edge to next pair} 680 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 200 0 0 {name=Nisolate1_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=isolated1}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=stage2}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=vss}
T {2 fins: sharp edge to next pair} 680 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 0 0 0 {name=Ndrive3_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 980 -30 0 0 {name=l49 lab=drive3}
C {lab_pin.sym} 940 0 0 0 {name=l50 lab=isolated1}
C {lab_pin.sym} 980 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=vdd}
T {2 fins: R sets the drive} 920 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 960 200 0 0 {name=Ndrive3_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 980 170 0 0 {name=l53 lab=drive3}
C {lab_pin.sym} 940 200 0 0 {name=l54 lab=isolated1}
C {lab_pin.sym} 980 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=vss}
T {2 fins: R sets the drive} 920 250 0 0 0.2 0.2 {}
C {res.sym} 960 600 0 0 {name=Rstage3 value="\{6k*res_scale\}"}
C {lab_pin.sym} 960 570 0 0 {name=l57 lab=drive3}
C {lab_pin.sym} 960 630 0 0 {name=l58 lab=stage3}
T {6k: RC sets the step} 920 650 0 0 0.2 0.2 {}
C {capa.sym} 960 900 0 0 {name=Cbit4c value="\{1.244f*cap_scale\}"}
C {lab_pin.sym} 960 870 0 0 {name=l59 lab=stage3}
C {lab_pin.sym} 960 930 0 0 {name=l60 lab=plate4c}
T {code4: 16 units on four nodes} 920 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 960 1150 0 0 {name=Nswitch4c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 980 1120 0 0 {name=l61 lab=plate4c}
C {lab_pin.sym} 940 1150 0 0 {name=l62 lab=code4}
C {lab_pin.sym} 980 1180 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 1150 0 0 {name=l64 lab=vss}
T {3 fins carry the node current} 920 1200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1200 0 0 0 {name=Ndrive4_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=drive4}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=stage3}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=vdd}
T {2 fins: R sets the drive} 1160 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 200 0 0 {name=Ndrive4_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l69 lab=drive4}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=stage3}
C {lab_pin.sym} 1220 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=vss}
T {2 fins: R sets the drive} 1160 250 0 0 0.2 0.2 {}
C {res.sym} 1200 600 0 0 {name=Rstage4 value="\{6k*res_scale\}"}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=drive4}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=stage4}
T {6k: RC sets the step} 1160 650 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cbit4d value="\{1.244f*cap_scale\}"}
C {lab_pin.sym} 1200 870 0 0 {name=l75 lab=stage4}
C {lab_pin.sym} 1200 930 0 0 {name=l76 lab=plate4d}
T {code4: 16 units on four nodes} 1160 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1200 1150 0 0 {name=Nswitch4d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1220 1120 0 0 {name=l77 lab=plate4d}
C {lab_pin.sym} 1180 1150 0 0 {name=l78 lab=code4}
C {lab_pin.sym} 1220 1180 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1150 0 0 {name=l80 lab=vss}
T {3 fins carry the node current} 1160 1200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 0 0 0 {name=Nisolate2_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l81 lab=isolated2}
C {lab_pin.sym} 1420 0 0 0 {name=l82 lab=stage4}
C {lab_pin.sym} 1460 30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l84 lab=vdd}
T {2 fins: sharp edge to next pair} 1400 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 200 0 0 {name=Nisolate2_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1460 170 0 0 {name=l85 lab=isolated2}
C {lab_pin.sym} 1420 200 0 0 {name=l86 lab=stage4}
C {lab_pin.sym} 1460 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l88 lab=vss}
T {2 fins: sharp edge to next pair} 1400 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1680 0 0 0 {name=Ndrive5_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1700 -30 0 0 {name=l89 lab=drive5}
C {lab_pin.sym} 1660 0 0 0 {name=l90 lab=isolated2}
C {lab_pin.sym} 1700 30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l92 lab=vdd}
T {2 fins: R sets the drive} 1640 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 200 0 0 {name=Ndrive5_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1700 170 0 0 {name=l93 lab=drive5}
C {lab_pin.sym} 1660 200 0 0 {name=l94 lab=isolated2}
C {lab_pin.sym} 1700 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l96 lab=vss}
T {2 fins: R sets the drive} 1640 250 0 0 0.2 0.2 {}
C {res.sym} 1680 600 0 0 {name=Rstage5 value="\{6k*res_scale\}"}
C {lab_pin.sym} 1680 570 0 0 {name=l97 lab=drive5}
C {lab_pin.sym} 1680 630 0 0 {name=l98 lab=stage5}
T {6k: RC sets the step} 1640 650 0 0 0.2 0.2 {}
C {capa.sym} 1680 900 0 0 {name=Cbit3a value="\{1.244f*cap_scale\}"}
C {lab_pin.sym} 1680 870 0 0 {name=l99 lab=stage5}
C {lab_pin.sym} 1680 930 0 0 {name=l100 lab=plate3a}
T {code3: 8 units on two nodes} 1640 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1680 1150 0 0 {name=Nswitch3a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1700 1120 0 0 {name=l101 lab=plate3a}
C {lab_pin.sym} 1660 1150 0 0 {name=l102 lab=code3}
C {lab_pin.sym} 1700 1180 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1700 1150 0 0 {name=l104 lab=vss}
T {3 fins carry the node current} 1640 1200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1920 0 0 0 {name=Ndrive6_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1940 -30 0 0 {name=l105 lab=drive6}
C {lab_pin.sym} 1900 0 0 0 {name=l106 lab=stage5}
C {lab_pin.sym} 1940 30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l108 lab=vdd}
T {2 fins: R sets the drive} 1880 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1920 200 0 0 {name=Ndrive6_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1940 170 0 0 {name=l109 lab=drive6}
C {lab_pin.sym} 1900 200 0 0 {name=l110 lab=stage5}
C {lab_pin.sym} 1940 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=l112 lab=vss}
T {2 fins: R sets the drive} 1880 250 0 0 0.2 0.2 {}
C {res.sym} 1920 600 0 0 {name=Rstage6 value="\{6k*res_scale\}"}
C {lab_pin.sym} 1920 570 0 0 {name=l113 lab=drive6}
C {lab_pin.sym} 1920 630 0 0 {name=l114 lab=stage6}
T {6k: RC sets the step} 1880 650 0 0 0.2 0.2 {}
C {capa.sym} 1920 900 0 0 {name=Cbit3b value="\{1.244f*cap_scale\}"}
C {lab_pin.sym} 1920 870 0 0 {name=l115 lab=stage6}
C {lab_pin.sym} 1920 930 0 0 {name=l116 lab=plate3b}
T {code3: 8 units on two nodes} 1880 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1920 1150 0 0 {name=Nswitch3b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1940 1120 0 0 {name=l117 lab=plate3b}
C {lab_pin.sym} 1900 1150 0 0 {name=l118 lab=code3}
C {lab_pin.sym} 1940 1180 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1940 1150 0 0 {name=l120 lab=vss}
T {3 fins carry the node current} 1880 1200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2160 0 0 0 {name=Nisolate3_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2180 -30 0 0 {name=l121 lab=isolated3}
C {lab_pin.sym} 2140 0 0 0 {name=l122 lab=stage6}
C {lab_pin.sym} 2180 30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l124 lab=vdd}
T {2 fins: sharp edge to next pair} 2120 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2160 200 0 0 {name=Nisolate3_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2180 170 0 0 {name=l125 lab=isolated3}
C {lab_pin.sym} 2140 200 0 0 {name=l126 lab=stage6}
C {lab_pin.sym} 2180 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l128 lab=vss}
T {2 fins: sharp edge to next pair} 2120 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2400 0 0 0 {name=Ndrive7_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l129 lab=drive7}
C {lab_pin.sym} 2380 0 0 0 {name=l130 lab=isolated3}
C {lab_pin.sym} 2420 30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=vdd}
T {2 fins: R sets the drive} 2360 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2400 200 0 0 {name=Ndrive7_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2420 170 0 0 {name=l133 lab=drive7}
C {lab_pin.sym} 2380 200 0 0 {name=l134 lab=isolated3}
C {lab_pin.sym} 2420 230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l136 lab=vss}
T {2 fins: R sets the drive} 2360 250 0 0 0.2 0.2 {}
C {res.sym} 2400 600 0 0 {name=Rstage7 value="\{6k*res_scale\}"}
C {lab_pin.sym} 2400 570 0 0 {name=l137 lab=drive7}
C {lab_pin.sym} 2400 630 0 0 {name=l138 lab=stage7}
T {6k: RC sets the step} 2360 650 0 0 0.2 0.2 {}
C {capa.sym} 2400 900 0 0 {name=Cbit2a value="\{0.665f*cap_scale\}"}
C {lab_pin.sym} 2400 870 0 0 {name=l139 lab=stage7}
C {lab_pin.sym} 2400 930 0 0 {name=l140 lab=plate2a}
T {code2: 4 units on two nodes} 2360 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2400 1150 0 0 {name=Nswitch2a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2420 1120 0 0 {name=l141 lab=plate2a}
C {lab_pin.sym} 2380 1150 0 0 {name=l142 lab=code2}
C {lab_pin.sym} 2420 1180 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 1150 0 0 {name=l144 lab=vss}
T {2 fins for half the current} 2360 1200 0 0 0.2 0.2 {}
C {capa.sym} 2400 1400 0 0 {name=Cbit1a value="\{0.387f*cap_scale\}"}
C {lab_pin.sym} 2400 1370 0 0 {name=l145 lab=stage7}
C {lab_pin.sym} 2400 1430 0 0 {name=l146 lab=plate1a}
T {code1: 2 units on two nodes} 2360 1450 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2400 1650 0 0 {name=Nswitch1a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2420 1620 0 0 {name=l147 lab=plate1a}
C {lab_pin.sym} 2380 1650 0 0 {name=l148 lab=code1}
C {lab_pin.sym} 2420 1680 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2420 1650 0 0 {name=l150 lab=vss}
T {1 fin, small plate} 2360 1700 0 0 0.2 0.2 {}
C {capa.sym} 2400 1900 0 0 {name=Cbit0a value="\{0.226f*cap_scale\}"}
C {lab_pin.sym} 2400 1870 0 0 {name=l151 lab=stage7}
C {lab_pin.sym} 2400 1930 0 0 {name=l152 lab=plate0a}
T {code0: 1 unit on two nodes} 2360 1950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2400 2150 0 0 {name=Nswitch0a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2420 2120 0 0 {name=l153 lab=plate0a}
C {lab_pin.sym} 2380 2150 0 0 {name=l154 lab=code0}
C {lab_pin.sym} 2420 2180 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2420 2150 0 0 {name=l156 lab=vss}
T {1 fin, small plate} 2360 2200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2640 0 0 0 {name=Ndrive8_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2660 -30 0 0 {name=l157 lab=drive8}
C {lab_pin.sym} 2620 0 0 0 {name=l158 lab=stage7}
C {lab_pin.sym} 2660 30 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2660 0 0 0 {name=l160 lab=vdd}
T {2 fins: R sets the drive} 2600 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2640 200 0 0 {name=Ndrive8_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2660 170 0 0 {name=l161 lab=drive8}
C {lab_pin.sym} 2620 200 0 0 {name=l162 lab=stage7}
C {lab_pin.sym} 2660 230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2660 200 0 0 {name=l164 lab=vss}
T {2 fins: R sets the drive} 2600 250 0 0 0.2 0.2 {}
C {res.sym} 2640 600 0 0 {name=Rstage8 value="\{6k*res_scale\}"}
C {lab_pin.sym} 2640 570 0 0 {name=l165 lab=drive8}
C {lab_pin.sym} 2640 630 0 0 {name=l166 lab=stage8}
T {6k: RC sets the step} 2600 650 0 0 0.2 0.2 {}
C {capa.sym} 2640 900 0 0 {name=Cbit2b value="\{0.665f*cap_scale\}"}
C {lab_pin.sym} 2640 870 0 0 {name=l167 lab=stage8}
C {lab_pin.sym} 2640 930 0 0 {name=l168 lab=plate2b}
T {code2: 4 units on two nodes} 2600 950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2640 1150 0 0 {name=Nswitch2b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2660 1120 0 0 {name=l169 lab=plate2b}
C {lab_pin.sym} 2620 1150 0 0 {name=l170 lab=code2}
C {lab_pin.sym} 2660 1180 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2660 1150 0 0 {name=l172 lab=vss}
T {2 fins for half the current} 2600 1200 0 0 0.2 0.2 {}
C {capa.sym} 2640 1400 0 0 {name=Cbit1b value="\{0.387f*cap_scale\}"}
C {lab_pin.sym} 2640 1370 0 0 {name=l173 lab=stage8}
C {lab_pin.sym} 2640 1430 0 0 {name=l174 lab=plate1b}
T {code1: 2 units on two nodes} 2600 1450 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2640 1650 0 0 {name=Nswitch1b model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2660 1620 0 0 {name=l175 lab=plate1b}
C {lab_pin.sym} 2620 1650 0 0 {name=l176 lab=code1}
C {lab_pin.sym} 2660 1680 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2660 1650 0 0 {name=l178 lab=vss}
T {1 fin, small plate} 2600 1700 0 0 0.2 0.2 {}
C {capa.sym} 2640 1900 0 0 {name=Cbit0b value="\{0.226f*cap_scale\}"}
C {lab_pin.sym} 2640 1870 0 0 {name=l179 lab=stage8}
C {lab_pin.sym} 2640 1930 0 0 {name=l180 lab=plate0b}
T {code0: 1 unit on two nodes} 2600 1950 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2640 2150 0 0 {name=Nswitch0b model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2660 2120 0 0 {name=l181 lab=plate0b}
C {lab_pin.sym} 2620 2150 0 0 {name=l182 lab=code0}
C {lab_pin.sym} 2660 2180 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2660 2150 0 0 {name=l184 lab=vss}
T {1 fin, small plate} 2600 2200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2880 0 0 0 {name=Nrestore_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2900 -30 0 0 {name=l185 lab=restored}
C {lab_pin.sym} 2860 0 0 0 {name=l186 lab=stage8}
C {lab_pin.sym} 2900 30 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2900 0 0 0 {name=l188 lab=vdd}
T {same load as an isolator} 2840 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2880 200 0 0 {name=Nrestore_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2900 170 0 0 {name=l189 lab=restored}
C {lab_pin.sym} 2860 200 0 0 {name=l190 lab=stage8}
C {lab_pin.sym} 2900 230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2900 200 0 0 {name=l192 lab=vss}
T {same load as an isolator} 2840 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3120 0 0 0 {name=Nbuffer_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3140 -30 0 0 {name=l193 lab=copy}
C {lab_pin.sym} 3100 0 0 0 {name=l194 lab=restored}
C {lab_pin.sym} 3140 30 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3140 0 0 0 {name=l196 lab=vdd}
T {drives the pass gate and inverter} 3080 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3120 200 0 0 {name=Nbuffer_n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 3140 170 0 0 {name=l197 lab=copy}
C {lab_pin.sym} 3100 200 0 0 {name=l198 lab=restored}
C {lab_pin.sym} 3140 230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3140 200 0 0 {name=l200 lab=vss}
T {drives the pass gate and inverter} 3080 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3360 0 0 0 {name=Nout_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3380 -30 0 0 {name=l201 lab=slb_copy}
C {lab_pin.sym} 3340 0 0 0 {name=l202 lab=copy}
C {lab_pin.sym} 3380 30 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l204 lab=vdd}
T {4 fins into 3 fF} 3320 50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3360 200 0 0 {name=Nout_n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3380 170 0 0 {name=l205 lab=slb_copy}
C {lab_pin.sym} 3340 200 0 0 {name=l206 lab=copy}
C {lab_pin.sym} 3380 230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3380 200 0 0 {name=l208 lab=vss}
T {4 fins into 3 fF} 3320 250 0 0 0.2 0.2 {}
C {devices/nfet.sym} 3600 0 0 0 {name=Npass_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3620 -30 0 0 {name=l209 lab=copy}
C {lab_pin.sym} 3580 0 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 3620 30 0 0 {name=l211 lab=sl_copy}
C {lab_pin.sym} 3620 0 0 0 {name=l212 lab=vss}
T {pass gate matches the inverter} 3560 50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 3600 200 0 0 {name=Npass_p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 3620 170 0 0 {name=l213 lab=copy}
C {lab_pin.sym} 3580 200 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 3620 230 0 0 {name=l215 lab=sl_copy}
C {lab_pin.sym} 3620 200 0 0 {name=l216 lab=vdd}
T {pass gate matches the inverter} 3560 250 0 0 0.2 0.2 {}
T {wire load on every local net} -40 2700 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=Cw_entry value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2770 0 0 {name=l217 lab=entry}
C {lab_pin.sym} 0 2830 0 0 {name=l218 lab=vss}
C {capa.sym} 120 2800 0 0 {name=Cw_drive1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 120 2770 0 0 {name=l219 lab=drive1}
C {lab_pin.sym} 120 2830 0 0 {name=l220 lab=vss}
C {capa.sym} 240 2800 0 0 {name=Cw_stage1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 240 2770 0 0 {name=l221 lab=stage1}
C {lab_pin.sym} 240 2830 0 0 {name=l222 lab=vss}
C {capa.sym} 360 2800 0 0 {name=Cw_plate4a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 360 2770 0 0 {name=l223 lab=plate4a}
C {lab_pin.sym} 360 2830 0 0 {name=l224 lab=vss}
C {capa.sym} 480 2800 0 0 {name=Cw_drive2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 480 2770 0 0 {name=l225 lab=drive2}
C {lab_pin.sym} 480 2830 0 0 {name=l226 lab=vss}
C {capa.sym} 600 2800 0 0 {name=Cw_stage2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 600 2770 0 0 {name=l227 lab=stage2}
C {lab_pin.sym} 600 2830 0 0 {name=l228 lab=vss}
C {capa.sym} 720 2800 0 0 {name=Cw_plate4b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 720 2770 0 0 {name=l229 lab=plate4b}
C {lab_pin.sym} 720 2830 0 0 {name=l230 lab=vss}
C {capa.sym} 840 2800 0 0 {name=Cw_isolated1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 2770 0 0 {name=l231 lab=isolated1}
C {lab_pin.sym} 840 2830 0 0 {name=l232 lab=vss}
C {capa.sym} 960 2800 0 0 {name=Cw_drive3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 960 2770 0 0 {name=l233 lab=drive3}
C {lab_pin.sym} 960 2830 0 0 {name=l234 lab=vss}
C {capa.sym} 1080 2800 0 0 {name=Cw_stage3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1080 2770 0 0 {name=l235 lab=stage3}
C {lab_pin.sym} 1080 2830 0 0 {name=l236 lab=vss}
C {capa.sym} 1200 2800 0 0 {name=Cw_plate4c value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1200 2770 0 0 {name=l237 lab=plate4c}
C {lab_pin.sym} 1200 2830 0 0 {name=l238 lab=vss}
C {capa.sym} 1320 2800 0 0 {name=Cw_drive4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 2770 0 0 {name=l239 lab=drive4}
C {lab_pin.sym} 1320 2830 0 0 {name=l240 lab=vss}
C {capa.sym} 0 3000 0 0 {name=Cw_stage4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2970 0 0 {name=l241 lab=stage4}
C {lab_pin.sym} 0 3030 0 0 {name=l242 lab=vss}
C {capa.sym} 120 3000 0 0 {name=Cw_plate4d value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 120 2970 0 0 {name=l243 lab=plate4d}
C {lab_pin.sym} 120 3030 0 0 {name=l244 lab=vss}
C {capa.sym} 240 3000 0 0 {name=Cw_isolated2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 240 2970 0 0 {name=l245 lab=isolated2}
C {lab_pin.sym} 240 3030 0 0 {name=l246 lab=vss}
C {capa.sym} 360 3000 0 0 {name=Cw_drive5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 360 2970 0 0 {name=l247 lab=drive5}
C {lab_pin.sym} 360 3030 0 0 {name=l248 lab=vss}
C {capa.sym} 480 3000 0 0 {name=Cw_stage5 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 480 2970 0 0 {name=l249 lab=stage5}
C {lab_pin.sym} 480 3030 0 0 {name=l250 lab=vss}
C {capa.sym} 600 3000 0 0 {name=Cw_plate3a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 600 2970 0 0 {name=l251 lab=plate3a}
C {lab_pin.sym} 600 3030 0 0 {name=l252 lab=vss}
C {capa.sym} 720 3000 0 0 {name=Cw_drive6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 720 2970 0 0 {name=l253 lab=drive6}
C {lab_pin.sym} 720 3030 0 0 {name=l254 lab=vss}
C {capa.sym} 840 3000 0 0 {name=Cw_stage6 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 2970 0 0 {name=l255 lab=stage6}
C {lab_pin.sym} 840 3030 0 0 {name=l256 lab=vss}
C {capa.sym} 960 3000 0 0 {name=Cw_plate3b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 960 2970 0 0 {name=l257 lab=plate3b}
C {lab_pin.sym} 960 3030 0 0 {name=l258 lab=vss}
C {capa.sym} 1080 3000 0 0 {name=Cw_isolated3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1080 2970 0 0 {name=l259 lab=isolated3}
C {lab_pin.sym} 1080 3030 0 0 {name=l260 lab=vss}
C {capa.sym} 1200 3000 0 0 {name=Cw_drive7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1200 2970 0 0 {name=l261 lab=drive7}
C {lab_pin.sym} 1200 3030 0 0 {name=l262 lab=vss}
C {capa.sym} 1320 3000 0 0 {name=Cw_stage7 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1320 2970 0 0 {name=l263 lab=stage7}
C {lab_pin.sym} 1320 3030 0 0 {name=l264 lab=vss}
C {capa.sym} 0 3200 0 0 {name=Cw_plate2a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 3170 0 0 {name=l265 lab=plate2a}
C {lab_pin.sym} 0 3230 0 0 {name=l266 lab=vss}
C {capa.sym} 120 3200 0 0 {name=Cw_plate1a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 120 3170 0 0 {name=l267 lab=plate1a}
C {lab_pin.sym} 120 3230 0 0 {name=l268 lab=vss}
C {capa.sym} 240 3200 0 0 {name=Cw_plate0a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 240 3170 0 0 {name=l269 lab=plate0a}
C {lab_pin.sym} 240 3230 0 0 {name=l270 lab=vss}
C {capa.sym} 360 3200 0 0 {name=Cw_drive8 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 360 3170 0 0 {name=l271 lab=drive8}
C {lab_pin.sym} 360 3230 0 0 {name=l272 lab=vss}
C {capa.sym} 480 3200 0 0 {name=Cw_stage8 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 480 3170 0 0 {name=l273 lab=stage8}
C {lab_pin.sym} 480 3230 0 0 {name=l274 lab=vss}
C {capa.sym} 600 3200 0 0 {name=Cw_plate2b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 600 3170 0 0 {name=l275 lab=plate2b}
C {lab_pin.sym} 600 3230 0 0 {name=l276 lab=vss}
C {capa.sym} 720 3200 0 0 {name=Cw_plate1b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 720 3170 0 0 {name=l277 lab=plate1b}
C {lab_pin.sym} 720 3230 0 0 {name=l278 lab=vss}
C {capa.sym} 840 3200 0 0 {name=Cw_plate0b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 840 3170 0 0 {name=l279 lab=plate0b}
C {lab_pin.sym} 840 3230 0 0 {name=l280 lab=vss}
C {capa.sym} 960 3200 0 0 {name=Cw_restored value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 960 3170 0 0 {name=l281 lab=restored}
C {lab_pin.sym} 960 3230 0 0 {name=l282 lab=vss}
C {capa.sym} 1080 3200 0 0 {name=Cw_copy value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1080 3170 0 0 {name=l283 lab=copy}
C {lab_pin.sym} 1080 3230 0 0 {name=l284 lab=vss}
