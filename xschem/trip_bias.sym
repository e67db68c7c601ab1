v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tcode0 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tcode1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tcode2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tcode3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=tcode4 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vtrip dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
T {tcode0} -75 -65 0 0 0.15 0.15 {}
T {tcode1} -75 -45 0 0 0.15 0.15 {}
T {tcode2} -75 -25 0 0 0.15 0.15 {}
T {tcode3} -75 -5 0 0 0.15 0.15 {}
T {tcode4} -75 15 0 0 0.15 0.15 {}
T {vtrip} 75 -65 0 1 0.15 0.15 {}
T {vdd} -75 35 0 0 0.15 0.15 {}
T {vss} -75 55 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
