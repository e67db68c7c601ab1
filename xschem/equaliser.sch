v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two inverting drivers, one for each comparator, each AC-coupled from rx with shunt feedback} -700 -1260 0 0 0.2 0.2 {}
T {Each drive returns the comparator's strobe low-pass capacitor, so -K times the pin's high-pass adds to pin less strobe} -700 -1230 0 0 0.2 0.2 {}
T {The pin reaches the comparators directly: DC gain 1 and no DC path from these devices to the trip point} -700 -1200 0 0 0.2 0.2 {}
T {boost widens the feedback resistor: K about 0.7 at code 0 and 1.6 at code 3, 4 to 7 dB at 4 GHz at ss} -700 -1170 0 0 0.2 0.2 {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=rx}
C {ipin.sym} -900 -640 0 0 {name=p2 lab=boost0}
C {ipin.sym} -900 -580 0 0 {name=p3 lab=boost1}
C {opin.sym} -900 -520 0 0 {name=p4 lab=drive_a}
C {opin.sym} -900 -460 0 0 {name=p5 lab=drive_b}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -340 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} -700 -250 0 0 {name=Nboost0_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -680 -280 0 0 {name=l1 lab=boost0_b}
C {lab_pin.sym} -720 -250 0 0 {name=l2 lab=boost0}
C {lab_pin.sym} -680 -220 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -680 -250 0 0 {name=l4 lab=vdd}
T {1 fin: switch control} -740 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 -250 0 0 {name=Nboost0_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -480 -280 0 0 {name=l5 lab=boost0_b}
C {lab_pin.sym} -520 -250 0 0 {name=l6 lab=boost0}
C {lab_pin.sym} -480 -220 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 -250 0 0 {name=l8 lab=vss}
T {1 fin: switch control} -540 -210 0 0 0.15 0.15 {}
C {devices/pfet.sym} -300 -250 0 0 {name=Nboost1_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -280 -280 0 0 {name=l9 lab=boost1_b}
C {lab_pin.sym} -320 -250 0 0 {name=l10 lab=boost1}
C {lab_pin.sym} -280 -220 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -280 -250 0 0 {name=l12 lab=vdd}
T {1 fin: switch control} -340 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} -100 -250 0 0 {name=Nboost1_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -80 -280 0 0 {name=l13 lab=boost1_b}
C {lab_pin.sym} -120 -250 0 0 {name=l14 lab=boost1}
C {lab_pin.sym} -80 -220 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -80 -250 0 0 {name=l16 lab=vss}
T {1 fin: switch control} -140 -210 0 0 0.15 0.15 {}
C {capa.sym} -700 100 0 0 {name=Ccouple_a value="\{60f*cap_scale\}"}
C {lab_pin.sym} -700 70 0 0 {name=l17 lab=rx}
C {lab_pin.sym} -700 130 0 0 {name=l18 lab=couple_a}
T {corner near 130 MHz with Rin} -740 140 0 0 0.15 0.15 {}
C {res.sym} -500 100 0 0 {name=Rin_a value="\{20k*res_scale\}"}
C {lab_pin.sym} -500 70 0 0 {name=l19 lab=couple_a}
C {lab_pin.sym} -500 130 0 0 {name=l20 lab=sum_a}
T {K is Rf over Rin} -540 140 0 0 0.15 0.15 {}
C {res.sym} -300 100 0 0 {name=Rfeedback0_a value="\{12k*res_scale\}"}
C {lab_pin.sym} -300 70 0 0 {name=l21 lab=drive_a}
C {lab_pin.sym} -300 130 0 0 {name=l22 lab=feedback1_a}
T {code 0: K about 0.7} -340 140 0 0 0.15 0.15 {}
C {res.sym} -100 100 0 0 {name=Rfeedback1_a value="\{10k*res_scale\}"}
C {lab_pin.sym} -100 70 0 0 {name=l23 lab=feedback1_a}
C {lab_pin.sym} -100 130 0 0 {name=l24 lab=feedback2_a}
T {boost0 adds it} -140 140 0 0 0.15 0.15 {}
C {res.sym} 100 100 0 0 {name=Rfeedback2_a value="\{22k*res_scale\}"}
C {lab_pin.sym} 100 70 0 0 {name=l25 lab=feedback2_a}
C {lab_pin.sym} 100 130 0 0 {name=l26 lab=sum_a}
T {boost1 adds it} 60 140 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 100 0 0 {name=Nswitch1_n_a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 320 70 0 0 {name=l27 lab=feedback1_a}
C {lab_pin.sym} 280 100 0 0 {name=l28 lab=boost0_b}
C {lab_pin.sym} 320 130 0 0 {name=l29 lab=feedback2_a}
C {lab_pin.sym} 320 100 0 0 {name=l30 lab=vss}
T {2 fins: shorts Rfeedback1 at boost0 low} 260 140 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 100 0 0 {name=Nswitch1_p_a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 520 70 0 0 {name=l31 lab=feedback1_a}
C {lab_pin.sym} 480 100 0 0 {name=l32 lab=boost0}
C {lab_pin.sym} 520 130 0 0 {name=l33 lab=feedback2_a}
C {lab_pin.sym} 520 100 0 0 {name=l34 lab=vdd}
T {2 fins: the pair passes mid-rail} 460 140 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 100 0 0 {name=Nswitch2_n_a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 720 70 0 0 {name=l35 lab=feedback2_a}
C {lab_pin.sym} 680 100 0 0 {name=l36 lab=boost1_b}
C {lab_pin.sym} 720 130 0 0 {name=l37 lab=sum_a}
C {lab_pin.sym} 720 100 0 0 {name=l38 lab=vss}
T {2 fins: shorts Rfeedback2 at boost1 low} 660 140 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 100 0 0 {name=Nswitch2_p_a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 920 70 0 0 {name=l39 lab=feedback2_a}
C {lab_pin.sym} 880 100 0 0 {name=l40 lab=boost1}
C {lab_pin.sym} 920 130 0 0 {name=l41 lab=sum_a}
C {lab_pin.sym} 920 100 0 0 {name=l42 lab=vdd}
T {2 fins: the pair passes mid-rail} 860 140 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 300 0 0 {name=Ndrive_p_a model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} -680 270 0 0 {name=l43 lab=drive_a}
C {lab_pin.sym} -720 300 0 0 {name=l44 lab=sum_a}
C {lab_pin.sym} -680 330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -680 300 0 0 {name=l46 lab=vdd}
T {8 fins: drives 6.5 fF past 4 GHz} -740 340 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 300 0 0 {name=Ndrive_n_a model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} -480 270 0 0 {name=l47 lab=drive_a}
C {lab_pin.sym} -520 300 0 0 {name=l48 lab=sum_a}
C {lab_pin.sym} -480 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -480 300 0 0 {name=l50 lab=vss}
T {8 fins: self-biased near mid-rail} -540 340 0 0 0.15 0.15 {}
C {capa.sym} -300 300 0 0 {name=Cw_couple_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 270 0 0 {name=l51 lab=couple_a}
C {lab_pin.sym} -300 330 0 0 {name=l52 lab=vss}
T {wire} -340 340 0 0 0.15 0.15 {}
C {capa.sym} -100 300 0 0 {name=Cw_sum_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 270 0 0 {name=l53 lab=sum_a}
C {lab_pin.sym} -100 330 0 0 {name=l54 lab=vss}
T {wire} -140 340 0 0 0.15 0.15 {}
C {capa.sym} 100 300 0 0 {name=Cw_feedback1_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 270 0 0 {name=l55 lab=feedback1_a}
C {lab_pin.sym} 100 330 0 0 {name=l56 lab=vss}
T {wire} 60 340 0 0 0.15 0.15 {}
C {capa.sym} 300 300 0 0 {name=Cw_feedback2_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 270 0 0 {name=l57 lab=feedback2_a}
C {lab_pin.sym} 300 330 0 0 {name=l58 lab=vss}
T {wire} 260 340 0 0 0.15 0.15 {}
C {capa.sym} 500 300 0 0 {name=Cw_drive_a value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=drive_a}
C {lab_pin.sym} 500 330 0 0 {name=l60 lab=vss}
T {wire} 460 340 0 0 0.15 0.15 {}
C {capa.sym} -700 500 0 0 {name=Ccouple_b value="\{60f*cap_scale\}"}
C {lab_pin.sym} -700 470 0 0 {name=l61 lab=rx}
C {lab_pin.sym} -700 530 0 0 {name=l62 lab=couple_b}
T {corner near 130 MHz with Rin} -740 540 0 0 0.15 0.15 {}
C {res.sym} -500 500 0 0 {name=Rin_b value="\{20k*res_scale\}"}
C {lab_pin.sym} -500 470 0 0 {name=l63 lab=couple_b}
C {lab_pin.sym} -500 530 0 0 {name=l64 lab=sum_b}
T {K is Rf over Rin} -540 540 0 0 0.15 0.15 {}
C {res.sym} -300 500 0 0 {name=Rfeedback0_b value="\{12k*res_scale\}"}
C {lab_pin.sym} -300 470 0 0 {name=l65 lab=drive_b}
C {lab_pin.sym} -300 530 0 0 {name=l66 lab=feedback1_b}
T {code 0: K about 0.7} -340 540 0 0 0.15 0.15 {}
C {res.sym} -100 500 0 0 {name=Rfeedback1_b value="\{10k*res_scale\}"}
C {lab_pin.sym} -100 470 0 0 {name=l67 lab=feedback1_b}
C {lab_pin.sym} -100 530 0 0 {name=l68 lab=feedback2_b}
T {boost0 adds it} -140 540 0 0 0.15 0.15 {}
C {res.sym} 100 500 0 0 {name=Rfeedback2_b value="\{22k*res_scale\}"}
C {lab_pin.sym} 100 470 0 0 {name=l69 lab=feedback2_b}
C {lab_pin.sym} 100 530 0 0 {name=l70 lab=sum_b}
T {boost1 adds it} 60 540 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 500 0 0 {name=Nswitch1_n_b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 320 470 0 0 {name=l71 lab=feedback1_b}
C {lab_pin.sym} 280 500 0 0 {name=l72 lab=boost0_b}
C {lab_pin.sym} 320 530 0 0 {name=l73 lab=feedback2_b}
C {lab_pin.sym} 320 500 0 0 {name=l74 lab=vss}
T {2 fins: shorts Rfeedback1 at boost0 low} 260 540 0 0 0.15 0.15 {}
C {devices/pfet.sym} 500 500 0 0 {name=Nswitch1_p_b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 520 470 0 0 {name=l75 lab=feedback1_b}
C {lab_pin.sym} 480 500 0 0 {name=l76 lab=boost0}
C {lab_pin.sym} 520 530 0 0 {name=l77 lab=feedback2_b}
C {lab_pin.sym} 520 500 0 0 {name=l78 lab=vdd}
T {2 fins: the pair passes mid-rail} 460 540 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 500 0 0 {name=Nswitch2_n_b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 720 470 0 0 {name=l79 lab=feedback2_b}
C {lab_pin.sym} 680 500 0 0 {name=l80 lab=boost1_b}
C {lab_pin.sym} 720 530 0 0 {name=l81 lab=sum_b}
C {lab_pin.sym} 720 500 0 0 {name=l82 lab=vss}
T {2 fins: shorts Rfeedback2 at boost1 low} 660 540 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 500 0 0 {name=Nswitch2_p_b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 920 470 0 0 {name=l83 lab=feedback2_b}
C {lab_pin.sym} 880 500 0 0 {name=l84 lab=boost1}
C {lab_pin.sym} 920 530 0 0 {name=l85 lab=sum_b}
C {lab_pin.sym} 920 500 0 0 {name=l86 lab=vdd}
T {2 fins: the pair passes mid-rail} 860 540 0 0 0.15 0.15 {}
C {devices/pfet.sym} -700 700 0 0 {name=Ndrive_p_b model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} -680 670 0 0 {name=l87 lab=drive_b}
C {lab_pin.sym} -720 700 0 0 {name=l88 lab=sum_b}
C {lab_pin.sym} -680 730 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -680 700 0 0 {name=l90 lab=vdd}
T {8 fins: drives 6.5 fF past 4 GHz} -740 740 0 0 0.15 0.15 {}
C {devices/nfet.sym} -500 700 0 0 {name=Ndrive_n_b model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} -480 670 0 0 {name=l91 lab=drive_b}
C {lab_pin.sym} -520 700 0 0 {name=l92 lab=sum_b}
C {lab_pin.sym} -480 730 0 0 {name=l93 lab=vss}
C {lab_pin.sym} -480 700 0 0 {name=l94 lab=vss}
T {8 fins: self-biased near mid-rail} -540 740 0 0 0.15 0.15 {}
C {capa.sym} -300 700 0 0 {name=Cw_couple_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -300 670 0 0 {name=l95 lab=couple_b}
C {lab_pin.sym} -300 730 0 0 {name=l96 lab=vss}
T {wire} -340 740 0 0 0.15 0.15 {}
C {capa.sym} -100 700 0 0 {name=Cw_sum_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} -100 670 0 0 {name=l97 lab=sum_b}
C {lab_pin.sym} -100 730 0 0 {name=l98 lab=vss}
T {wire} -140 740 0 0 0.15 0.15 {}
C {capa.sym} 100 700 0 0 {name=Cw_feedback1_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 670 0 0 {name=l99 lab=feedback1_b}
C {lab_pin.sym} 100 730 0 0 {name=l100 lab=vss}
T {wire} 60 740 0 0 0.15 0.15 {}
C {capa.sym} 300 700 0 0 {name=Cw_feedback2_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 670 0 0 {name=l101 lab=feedback2_b}
C {lab_pin.sym} 300 730 0 0 {name=l102 lab=vss}
T {wire} 260 740 0 0 0.15 0.15 {}
C {capa.sym} 500 700 0 0 {name=Cw_drive_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 500 670 0 0 {name=l103 lab=drive_b}
C {lab_pin.sym} 500 730 0 0 {name=l104 lab=vss}
T {wire} 460 740 0 0 0.15 0.15 {}
C {capa.sym} 100 -250 0 0 {name=Cw_boost0_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 100 -280 0 0 {name=l105 lab=boost0_b}
C {lab_pin.sym} 100 -220 0 0 {name=l106 lab=vss}
T {wire} 60 -210 0 0 0.15 0.15 {}
C {capa.sym} 300 -250 0 0 {name=Cw_boost1_b value="\{0.15f*wire_scale*cap_scale\}"}
C {lab_pin.sym} 300 -280 0 0 {name=l107 lab=boost1_b}
C {lab_pin.sym} 300 -220 0 0 {name=l108 lab=vss}
T {wire} 260 -210 0 0 0.15 0.15 {}
