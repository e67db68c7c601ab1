* Output buffer of the training logic for a code bit or the read gate
.subckt logic_driver in out vdd vss
* first stage, minimum
Np1 mid in vdd vdd pmos_lvt l=21n nfin=2
Nn1 mid in vss vss nmos_lvt l=21n nfin=1
* second stage, fanout of four
Np2 out mid vdd vdd pmos_lvt l=21n nfin=6
Nn2 out mid vss vss nmos_lvt l=21n nfin=4
Cmid mid vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends logic_driver
