* Byte-level route, one pi section per call
* M7, four tracks wide: 3 ohm/um and 0.2 fF/um
.subckt byte_wire a b len=40
R1 a b {3*len*res_scale*wire_scale}
Ca a 0 {0.1f*len*cap_scale*wire_scale}
Cb b 0 {0.1f*len*cap_scale*wire_scale}
.ends byte_wire
