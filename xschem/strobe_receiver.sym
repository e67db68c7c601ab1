v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=strobe_t dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=strobe_c dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=trim0 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trim3 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trim4 dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=sl dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=slb dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=vdd dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=vss dir=inout}
T {strobe_t} -75 -95 0 0 0.15 0.15 {}
T {strobe_c} -75 -75 0 0 0.15 0.15 {}
T {trim0} -75 -55 0 0 0.15 0.15 {}
T {trim1} -75 -35 0 0 0.15 0.15 {}
T {trim2} -75 -15 0 0 0.15 0.15 {}
T {trim3} -75 5 0 0 0.15 0.15 {}
T {trim4} -75 25 0 0 0.15 0.15 {}
T {sl} 75 -95 0 1 0.15 0.15 {}
T {slb} 75 -75 0 1 0.15 0.15 {}
T {vdd} -75 45 0 0 0.15 0.15 {}
T {vss} -75 65 0 0 0.15 0.15 {}
T {@symname} -30 -130 0 0 0.2 0.2 {}
T {@name} -30 115 0 0 0.2 0.2 {}
