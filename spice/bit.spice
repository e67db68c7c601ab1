* Victim bit: the whole data path of one DQ
.subckt bit pad strobe_t strobe_c gate vtrip sl_delayed code0 code1 code2 code3 code4
+ boost0 boost1 q0 q1 q2 q3 odt_n vddq vdd vdd_eq vss
Xterm pad rx odt_n vddq vss termination
* the equaliser has a supply of its own so that its energy is measured apart
Xeq rx boost0 boost1 drive_a drive_b vdd_eq vss equaliser
Xa rx strobe_t gate vtrip out_a drive_a vdd vss comparator
Xb rx strobe_c gate vtrip out_b drive_b vdd vss comparator
Xdeskew sl_delayed code0 code1 code2 code3 code4 sl_copy slb_copy vdd vss deskew
Xsteer out_a out_b sl_copy sn vdd vss steering
Xdemux sn sl_copy slb_copy gate q0 q1 q2 q3 vdd vss demux
* the deskew cell leaves its output wires to the bit
Cw_sl_copy sl_copy vss {0.15f*wire_scale*cap_scale}
Cw_slb_copy slb_copy vss {0.15f*wire_scale*cap_scale}
* vtrip decoupling at the comparators
Cdecap_vtrip vtrip vss {10f*cap_scale}
.ends bit
