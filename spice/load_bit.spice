* Another bit of the byte, kept as a load on the pads and the byte wires
* Steering and demux are left out, so their input loads stand as capacitors.
.subckt load_bit pad strobe_t strobe_c gate vtrip sl_delayed code0 code1 code2 code3 code4
+ boost0 boost1 odt_n vddq vdd vss
Xterm pad rx odt_n vddq vss termination
Xeq rx boost0 boost1 drive_a drive_b vdd vss equaliser
Xa rx strobe_t gate vtrip out_a drive_a vdd vss comparator
Xb rx strobe_c gate vtrip out_b drive_b vdd vss comparator
Xdeskew sl_delayed code0 code1 code2 code3 code4 sl_copy slb_copy vdd vss deskew
* steering gate and demux clock inputs
Ca out_a vss {1f*cap_scale}
Cb out_b vss {1f*cap_scale}
Csl sl_copy vss {6f*cap_scale}
Cslb slb_copy vss {6f*cap_scale}
Cw_sl_copy sl_copy vss {0.15f*wire_scale*cap_scale}
Cw_slb_copy slb_copy vss {0.15f*wire_scale*cap_scale}
* vtrip decoupling at the comparators
Cdecap_vtrip vtrip vss {10f*cap_scale}
.ends load_bit
