* Output buffer of the training logic for a code bit or the read gate
.subckt logic_driver in out vdd vss
* first stage, minimum
Np1 mid in vdd vdd pmos_lvt l=21n nfin=2 asej=1782e-18 adej=1782e-18 psej=120n pdej=120n
Nn1 mid in vss vss nmos_lvt l=21n nfin=1 asej=891e-18 adej=891e-18 psej=93n pdej=93n
* second stage, fan-out about 3.3
Np2 out mid vdd vdd pmos_lvt l=21n nfin=6 asej=5346e-18 adej=5346e-18 psej=228n pdej=228n
Nn2 out mid vss vss nmos_lvt l=21n nfin=4 asej=3564e-18 adej=3564e-18 psej=174n pdej=174n
Cmid mid vss {0.15f*wire_scale*cap_scale}
Cout out vss {0.15f*wire_scale*cap_scale}
.ends logic_driver
