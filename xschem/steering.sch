v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=out_a}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=out_b}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sl_copy}
C {opin.sym} -400 -80 0 0 {name=p4 lab=sn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {Strobe true and complement} -100 -310 0 0 0.3 0.3 {}
T {Nsl_n and Nsl_p stay on so that sl reaches the muxes together with slb, which keeps the slice the same for both data values.} -100 -280 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 -200 0 0 {name=Nslb_p model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=sl_copy}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=slb}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {drives two mux inputs} -60 -155 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 -200 0 0 {name=Nslb_n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 240 -200 0 0 {name=l5 lab=sl_copy}
C {lab_pin.sym} 280 -230 0 0 {name=l6 lab=slb}
C {lab_pin.sym} 280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l8 lab=vss}
T {drives two mux inputs} 200 -155 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 -200 0 0 {name=Nsl_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 -200 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -230 0 0 {name=l10 lab=sl}
C {lab_pin.sym} 540 -170 0 0 {name=l11 lab=sl_copy}
C {lab_pin.sym} 540 -200 0 0 {name=l12 lab=vss}
T {always on, as slow as Nslb} 460 -155 0 0 0.2 0.2 {}
C {devices/pfet.sym} 780 -200 0 0 {name=Nsl_p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 760 -200 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 800 -230 0 0 {name=l14 lab=sl}
C {lab_pin.sym} 800 -170 0 0 {name=l15 lab=sl_copy}
C {lab_pin.sym} 800 -200 0 0 {name=l16 lab=vdd}
T {always on, as slow as Nslb} 720 -155 0 0 0.2 0.2 {}
T {Xor and xnor muxes} -100 30 0 0 0.3 0.3 {}
T {differ is sl xor sn and same is sl xnor sn, both selected by sn.} -100 60 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 140 0 0 {name=Ndiffer1_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 140 0 0 {name=l17 lab=sn_local}
C {lab_pin.sym} 20 110 0 0 {name=l18 lab=differ}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=slb}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {light strobe load} -60 185 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 140 0 0 {name=Ndiffer1_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 140 0 0 {name=l21 lab=snb}
C {lab_pin.sym} 280 110 0 0 {name=l22 lab=differ}
C {lab_pin.sym} 280 170 0 0 {name=l23 lab=slb}
C {lab_pin.sym} 280 140 0 0 {name=l24 lab=vdd}
T {light strobe load} 200 185 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 140 0 0 {name=Ndiffer0_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 140 0 0 {name=l25 lab=snb}
C {lab_pin.sym} 540 110 0 0 {name=l26 lab=differ}
C {lab_pin.sym} 540 170 0 0 {name=l27 lab=sl}
C {lab_pin.sym} 540 140 0 0 {name=l28 lab=vss}
T {light strobe load} 460 185 0 0 0.2 0.2 {}
C {devices/pfet.sym} 780 140 0 0 {name=Ndiffer0_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 760 140 0 0 {name=l29 lab=sn_local}
C {lab_pin.sym} 800 110 0 0 {name=l30 lab=differ}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=sl}
C {lab_pin.sym} 800 140 0 0 {name=l32 lab=vdd}
T {light strobe load} 720 185 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 140 0 0 {name=Nsame1_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1020 140 0 0 {name=l33 lab=sn_local}
C {lab_pin.sym} 1060 110 0 0 {name=l34 lab=same}
C {lab_pin.sym} 1060 170 0 0 {name=l35 lab=sl}
C {lab_pin.sym} 1060 140 0 0 {name=l36 lab=vss}
T {light strobe load} 980 185 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1300 140 0 0 {name=Nsame1_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 140 0 0 {name=l37 lab=snb}
C {lab_pin.sym} 1320 110 0 0 {name=l38 lab=same}
C {lab_pin.sym} 1320 170 0 0 {name=l39 lab=sl}
C {lab_pin.sym} 1320 140 0 0 {name=l40 lab=vdd}
T {light strobe load} 1240 185 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1560 140 0 0 {name=Nsame0_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1540 140 0 0 {name=l41 lab=snb}
C {lab_pin.sym} 1580 110 0 0 {name=l42 lab=same}
C {lab_pin.sym} 1580 170 0 0 {name=l43 lab=slb}
C {lab_pin.sym} 1580 140 0 0 {name=l44 lab=vss}
T {light strobe load} 1500 185 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1820 140 0 0 {name=Nsame0_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 140 0 0 {name=l45 lab=sn_local}
C {lab_pin.sym} 1840 110 0 0 {name=l46 lab=same}
C {lab_pin.sym} 1840 170 0 0 {name=l47 lab=slb}
C {lab_pin.sym} 1840 140 0 0 {name=l48 lab=vdd}
T {light strobe load} 1760 185 0 0 0.2 0.2 {}
T {Ratioed gate drives} -100 370 0 0 0.3 0.3 {}
T {At tt the strong device breaks a gate about 17 ps after the strobe edge and the starved stack makes the other one about 35 ps after that, so the comparators never meet on held.} -100 400 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 480 0 0 {name=Non_a_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=same}
C {lab_pin.sym} 20 450 0 0 {name=l50 lab=on_a}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {breaks in 4 ps} -60 525 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 480 0 0 {name=Non_a_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 240 480 0 0 {name=l53 lab=same}
C {lab_pin.sym} 280 450 0 0 {name=l54 lab=on_a_stack1}
C {lab_pin.sym} 280 510 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 480 0 0 {name=l56 lab=vdd}
T {weak, makes slowly} 200 525 0 0 0.2 0.2 {}
C {devices/pfet.sym} 520 480 0 0 {name=Non_a_s1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 500 480 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 540 450 0 0 {name=l58 lab=on_a_stack2}
C {lab_pin.sym} 540 510 0 0 {name=l59 lab=on_a_stack1}
C {lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {starves the make} 460 525 0 0 0.2 0.2 {}
C {devices/pfet.sym} 780 480 0 0 {name=Non_a_s2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 760 480 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 800 450 0 0 {name=l62 lab=on_a_stack3}
C {lab_pin.sym} 800 510 0 0 {name=l63 lab=on_a_stack2}
C {lab_pin.sym} 800 480 0 0 {name=l64 lab=vdd}
T {starves the make} 720 525 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1040 480 0 0 {name=Non_a_s3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 480 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1060 450 0 0 {name=l66 lab=on_a}
C {lab_pin.sym} 1060 510 0 0 {name=l67 lab=on_a_stack3}
C {lab_pin.sym} 1060 480 0 0 {name=l68 lab=vdd}
T {starves the make} 980 525 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1300 480 0 0 {name=Noff_a_p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1280 480 0 0 {name=l69 lab=differ}
C {lab_pin.sym} 1320 450 0 0 {name=l70 lab=off_a}
C {lab_pin.sym} 1320 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 480 0 0 {name=l72 lab=vdd}
T {breaks in 4 ps} 1240 525 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1560 480 0 0 {name=Noff_a_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1540 480 0 0 {name=l73 lab=differ}
C {lab_pin.sym} 1580 450 0 0 {name=l74 lab=off_a_stack1}
C {lab_pin.sym} 1580 510 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1580 480 0 0 {name=l76 lab=vss}
T {weak, makes slowly} 1500 525 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1820 480 0 0 {name=Noff_a_s1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 480 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1840 450 0 0 {name=l78 lab=off_a_stack2}
C {lab_pin.sym} 1840 510 0 0 {name=l79 lab=off_a_stack1}
C {lab_pin.sym} 1840 480 0 0 {name=l80 lab=vss}
T {one more than the p stack} 1760 525 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 680 0 0 {name=Noff_a_s2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -20 680 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l82 lab=off_a_stack3}
C {lab_pin.sym} 20 710 0 0 {name=l83 lab=off_a_stack2}
C {lab_pin.sym} 20 680 0 0 {name=l84 lab=vss}
T {one more than the p stack} -60 725 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 680 0 0 {name=Noff_a_s3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 240 680 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 280 650 0 0 {name=l86 lab=off_a_stack4}
C {lab_pin.sym} 280 710 0 0 {name=l87 lab=off_a_stack3}
C {lab_pin.sym} 280 680 0 0 {name=l88 lab=vss}
T {one more than the p stack} 200 725 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 680 0 0 {name=Noff_a_s4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 500 680 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 540 650 0 0 {name=l90 lab=off_a}
C {lab_pin.sym} 540 710 0 0 {name=l91 lab=off_a_stack4}
C {lab_pin.sym} 540 680 0 0 {name=l92 lab=vss}
T {one more than the p stack} 460 725 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 680 0 0 {name=Non_b_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 760 680 0 0 {name=l93 lab=differ}
C {lab_pin.sym} 800 650 0 0 {name=l94 lab=on_b}
C {lab_pin.sym} 800 710 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 800 680 0 0 {name=l96 lab=vss}
T {breaks in 4 ps} 720 725 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1040 680 0 0 {name=Non_b_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 680 0 0 {name=l97 lab=differ}
C {lab_pin.sym} 1060 650 0 0 {name=l98 lab=on_b_stack1}
C {lab_pin.sym} 1060 710 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1060 680 0 0 {name=l100 lab=vdd}
T {weak, makes slowly} 980 725 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1300 680 0 0 {name=Non_b_s1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1280 680 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l102 lab=on_b_stack2}
C {lab_pin.sym} 1320 710 0 0 {name=l103 lab=on_b_stack1}
C {lab_pin.sym} 1320 680 0 0 {name=l104 lab=vdd}
T {starves the make} 1240 725 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1560 680 0 0 {name=Non_b_s2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1540 680 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1580 650 0 0 {name=l106 lab=on_b_stack3}
C {lab_pin.sym} 1580 710 0 0 {name=l107 lab=on_b_stack2}
C {lab_pin.sym} 1580 680 0 0 {name=l108 lab=vdd}
T {starves the make} 1500 725 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1820 680 0 0 {name=Non_b_s3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 680 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1840 650 0 0 {name=l110 lab=on_b}
C {lab_pin.sym} 1840 710 0 0 {name=l111 lab=on_b_stack3}
C {lab_pin.sym} 1840 680 0 0 {name=l112 lab=vdd}
T {starves the make} 1760 725 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 880 0 0 {name=Noff_b_p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} -20 880 0 0 {name=l113 lab=same}
C {lab_pin.sym} 20 850 0 0 {name=l114 lab=off_b}
C {lab_pin.sym} 20 910 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l116 lab=vdd}
T {breaks in 4 ps} -60 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 880 0 0 {name=Noff_b_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 240 880 0 0 {name=l117 lab=same}
C {lab_pin.sym} 280 850 0 0 {name=l118 lab=off_b_stack1}
C {lab_pin.sym} 280 910 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l120 lab=vss}
T {weak, makes slowly} 200 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 880 0 0 {name=Noff_b_s1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 500 880 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 540 850 0 0 {name=l122 lab=off_b_stack2}
C {lab_pin.sym} 540 910 0 0 {name=l123 lab=off_b_stack1}
C {lab_pin.sym} 540 880 0 0 {name=l124 lab=vss}
T {one more than the p stack} 460 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 880 0 0 {name=Noff_b_s2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 760 880 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 800 850 0 0 {name=l126 lab=off_b_stack3}
C {lab_pin.sym} 800 910 0 0 {name=l127 lab=off_b_stack2}
C {lab_pin.sym} 800 880 0 0 {name=l128 lab=vss}
T {one more than the p stack} 720 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 880 0 0 {name=Noff_b_s3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 880 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1060 850 0 0 {name=l130 lab=off_b_stack4}
C {lab_pin.sym} 1060 910 0 0 {name=l131 lab=off_b_stack3}
C {lab_pin.sym} 1060 880 0 0 {name=l132 lab=vss}
T {one more than the p stack} 980 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1300 880 0 0 {name=Noff_b_s4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1280 880 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1320 850 0 0 {name=l134 lab=off_b}
C {lab_pin.sym} 1320 910 0 0 {name=l135 lab=off_b_stack4}
C {lab_pin.sym} 1320 880 0 0 {name=l136 lab=vss}
T {one more than the p stack} 1240 925 0 0 0.2 0.2 {}
T {Transmission gates onto held} -100 1110 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 1220 0 0 {name=Ntga_n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} -20 1220 0 0 {name=l137 lab=on_a}
C {lab_pin.sym} 20 1190 0 0 {name=l138 lab=out_a}
C {lab_pin.sym} 20 1250 0 0 {name=l139 lab=held}
C {lab_pin.sym} 20 1220 0 0 {name=l140 lab=vss}
T {4 fins: 4 ps into held} -60 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 1220 0 0 {name=Ntga_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 240 1220 0 0 {name=l141 lab=off_a}
C {lab_pin.sym} 280 1190 0 0 {name=l142 lab=out_a}
C {lab_pin.sym} 280 1250 0 0 {name=l143 lab=held}
C {lab_pin.sym} 280 1220 0 0 {name=l144 lab=vdd}
T {4 fins: 4 ps into held} 200 1265 0 0 0.2 0.2 {}
C {devices/nfet.sym} 520 1220 0 0 {name=Ntgb_n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 500 1220 0 0 {name=l145 lab=on_b}
C {lab_pin.sym} 540 1190 0 0 {name=l146 lab=out_b}
C {lab_pin.sym} 540 1250 0 0 {name=l147 lab=held}
C {lab_pin.sym} 540 1220 0 0 {name=l148 lab=vss}
T {same as gate A} 460 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 780 1220 0 0 {name=Ntgb_p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 760 1220 0 0 {name=l149 lab=off_b}
C {lab_pin.sym} 800 1190 0 0 {name=l150 lab=out_b}
C {lab_pin.sym} 800 1250 0 0 {name=l151 lab=held}
C {lab_pin.sym} 800 1220 0 0 {name=l152 lab=vdd}
T {same as gate A} 720 1265 0 0 0.2 0.2 {}
T {Buffer to sn} -100 1450 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 1560 0 0 {name=Nsnb_p model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} -20 1560 0 0 {name=l153 lab=held}
C {lab_pin.sym} 20 1530 0 0 {name=l154 lab=snb}
C {lab_pin.sym} 20 1590 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l156 lab=vdd}
T {light load on held} -60 1605 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 1560 0 0 {name=Nsnb_n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 240 1560 0 0 {name=l157 lab=held}
C {lab_pin.sym} 280 1530 0 0 {name=l158 lab=snb}
C {lab_pin.sym} 280 1590 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 280 1560 0 0 {name=l160 lab=vss}
T {light load on held} 200 1605 0 0 0.2 0.2 {}
C {devices/pfet.sym} 520 1560 0 0 {name=Nsn_p model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 500 1560 0 0 {name=l161 lab=snb}
C {lab_pin.sym} 540 1530 0 0 {name=l162 lab=sn}
C {lab_pin.sym} 540 1590 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 540 1560 0 0 {name=l164 lab=vdd}
T {drives the demux wire} 460 1605 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 1560 0 0 {name=Nsn_n model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 760 1560 0 0 {name=l165 lab=snb}
C {lab_pin.sym} 800 1530 0 0 {name=l166 lab=sn}
C {lab_pin.sym} 800 1590 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 800 1560 0 0 {name=l168 lab=vss}
T {drives the demux wire} 720 1605 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1040 1560 0 0 {name=Nsn_local_p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1020 1560 0 0 {name=l169 lab=snb}
C {lab_pin.sym} 1060 1530 0 0 {name=l170 lab=sn_local}
C {lab_pin.sym} 1060 1590 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1060 1560 0 0 {name=l172 lab=vdd}
T {keeps mux selects off sn} 980 1605 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1300 1560 0 0 {name=Nsn_local_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1280 1560 0 0 {name=l173 lab=snb}
C {lab_pin.sym} 1320 1530 0 0 {name=l174 lab=sn_local}
C {lab_pin.sym} 1320 1590 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1320 1560 0 0 {name=l176 lab=vss}
T {keeps mux selects off sn} 1240 1605 0 0 0.2 0.2 {}
T {Capacitors} -100 1810 0 0 0.3 0.3 {}
C {capa.sym} 0 1900 0 0 {name=Cheld value="\{0.5f*cap_scale\}"}
C {lab_pin.sym} 0 1870 0 0 {name=l177 lab=held}
C {lab_pin.sym} 0 1930 0 0 {name=l178 lab=vss}
T {holds held while both gates are off} -60 1945 0 0 0.2 0.2 {}
C {capa.sym} 200 1900 0 0 {name=Cw_slb value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 200 1870 0 0 {name=l179 lab=slb}
C {lab_pin.sym} 200 1930 0 0 {name=l180 lab=vss}
C {capa.sym} 400 1900 0 0 {name=Cw_sl value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 400 1870 0 0 {name=l181 lab=sl}
C {lab_pin.sym} 400 1930 0 0 {name=l182 lab=vss}
C {capa.sym} 600 1900 0 0 {name=Cw_differ value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 600 1870 0 0 {name=l183 lab=differ}
C {lab_pin.sym} 600 1930 0 0 {name=l184 lab=vss}
C {capa.sym} 800 1900 0 0 {name=Cw_sn_local value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 800 1870 0 0 {name=l185 lab=sn_local}
C {lab_pin.sym} 800 1930 0 0 {name=l186 lab=vss}
C {capa.sym} 1000 1900 0 0 {name=Cw_snb value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1000 1870 0 0 {name=l187 lab=snb}
C {lab_pin.sym} 1000 1930 0 0 {name=l188 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=Cw_same value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1200 1870 0 0 {name=l189 lab=same}
C {lab_pin.sym} 1200 1930 0 0 {name=l190 lab=vss}
C {capa.sym} 1400 1900 0 0 {name=Cw_on_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 1870 0 0 {name=l191 lab=on_a}
C {lab_pin.sym} 1400 1930 0 0 {name=l192 lab=vss}
C {capa.sym} 1600 1900 0 0 {name=Cw_on_a_stack1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1600 1870 0 0 {name=l193 lab=on_a_stack1}
C {lab_pin.sym} 1600 1930 0 0 {name=l194 lab=vss}
C {capa.sym} 1800 1900 0 0 {name=Cw_on_a_stack2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1800 1870 0 0 {name=l195 lab=on_a_stack2}
C {lab_pin.sym} 1800 1930 0 0 {name=l196 lab=vss}
C {capa.sym} 0 2060 0 0 {name=Cw_on_a_stack3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2030 0 0 {name=l197 lab=on_a_stack3}
C {lab_pin.sym} 0 2090 0 0 {name=l198 lab=vss}
C {capa.sym} 200 2060 0 0 {name=Cw_off_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 200 2030 0 0 {name=l199 lab=off_a}
C {lab_pin.sym} 200 2090 0 0 {name=l200 lab=vss}
C {capa.sym} 400 2060 0 0 {name=Cw_off_a_stack1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 400 2030 0 0 {name=l201 lab=off_a_stack1}
C {lab_pin.sym} 400 2090 0 0 {name=l202 lab=vss}
C {capa.sym} 600 2060 0 0 {name=Cw_off_a_stack2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 600 2030 0 0 {name=l203 lab=off_a_stack2}
C {lab_pin.sym} 600 2090 0 0 {name=l204 lab=vss}
C {capa.sym} 800 2060 0 0 {name=Cw_off_a_stack3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 800 2030 0 0 {name=l205 lab=off_a_stack3}
C {lab_pin.sym} 800 2090 0 0 {name=l206 lab=vss}
C {capa.sym} 1000 2060 0 0 {name=Cw_off_a_stack4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1000 2030 0 0 {name=l207 lab=off_a_stack4}
C {lab_pin.sym} 1000 2090 0 0 {name=l208 lab=vss}
C {capa.sym} 1200 2060 0 0 {name=Cw_on_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1200 2030 0 0 {name=l209 lab=on_b}
C {lab_pin.sym} 1200 2090 0 0 {name=l210 lab=vss}
C {capa.sym} 1400 2060 0 0 {name=Cw_on_b_stack1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1400 2030 0 0 {name=l211 lab=on_b_stack1}
C {lab_pin.sym} 1400 2090 0 0 {name=l212 lab=vss}
C {capa.sym} 1600 2060 0 0 {name=Cw_on_b_stack2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1600 2030 0 0 {name=l213 lab=on_b_stack2}
C {lab_pin.sym} 1600 2090 0 0 {name=l214 lab=vss}
C {capa.sym} 1800 2060 0 0 {name=Cw_on_b_stack3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1800 2030 0 0 {name=l215 lab=on_b_stack3}
C {lab_pin.sym} 1800 2090 0 0 {name=l216 lab=vss}
C {capa.sym} 0 2220 0 0 {name=Cw_off_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 0 2190 0 0 {name=l217 lab=off_b}
C {lab_pin.sym} 0 2250 0 0 {name=l218 lab=vss}
C {capa.sym} 200 2220 0 0 {name=Cw_off_b_stack1 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 200 2190 0 0 {name=l219 lab=off_b_stack1}
C {lab_pin.sym} 200 2250 0 0 {name=l220 lab=vss}
C {capa.sym} 400 2220 0 0 {name=Cw_off_b_stack2 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 400 2190 0 0 {name=l221 lab=off_b_stack2}
C {lab_pin.sym} 400 2250 0 0 {name=l222 lab=vss}
C {capa.sym} 600 2220 0 0 {name=Cw_off_b_stack3 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 600 2190 0 0 {name=l223 lab=off_b_stack3}
C {lab_pin.sym} 600 2250 0 0 {name=l224 lab=vss}
C {capa.sym} 800 2220 0 0 {name=Cw_off_b_stack4 value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 800 2190 0 0 {name=l225 lab=off_b_stack4}
C {lab_pin.sym} 800 2250 0 0 {name=l226 lab=vss}
C {capa.sym} 1000 2220 0 0 {name=Cw_held value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1000 2190 0 0 {name=l227 lab=held}
C {lab_pin.sym} 1000 2250 0 0 {name=l228 lab=vss}
C {capa.sym} 1200 2220 0 0 {name=Cw_sn value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 1200 2190 0 0 {name=l229 lab=sn}
C {lab_pin.sym} 1200 2250 0 0 {name=l230 lab=vss}
