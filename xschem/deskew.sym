v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 220 -80 220 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sl_delayed dir=in}
T {sl_delayed} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code0 dir=in}
T {code0} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code1 dir=in}
T {code1} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code2 dir=in}
T {code2} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code3 dir=in}
T {code3} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code4 dir=in}
T {code4} -75 95 0 0 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=sl_copy dir=out}
T {sl_copy} 75 115 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=slb_copy dir=out}
T {slb_copy} 75 135 0 1 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
T {vdd} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
T {vss} -75 175 0 0 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 225 0 0 0.2 0.2 {}
