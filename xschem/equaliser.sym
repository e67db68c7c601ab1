v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rx dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=boost0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=boost1 dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=drive_a dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=drive_b dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=vdd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
T {rx} -75 -55 0 0 0.15 0.15 {}
T {boost0} -75 -35 0 0 0.15 0.15 {}
T {boost1} -75 -15 0 0 0.15 0.15 {}
T {drive_a} 75 -55 0 1 0.15 0.15 {}
T {drive_b} 75 -35 0 1 0.15 0.15 {}
T {vdd} -75 25 0 0 0.15 0.15 {}
T {vss} -75 45 0 0 0.15 0.15 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
