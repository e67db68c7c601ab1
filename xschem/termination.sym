v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pad dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=rx dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=odt_n dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vddq dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {pad} -75 -45 0 0 0.15 0.15 {}
T {rx} 75 -45 0 1 0.15 0.15 {}
T {odt_n} -75 -5 0 0 0.15 0.15 {}
T {vddq} -75 15 0 0 0.15 0.15 {}
T {vss} -75 35 0 0 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
