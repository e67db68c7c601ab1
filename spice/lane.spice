* Umari byte: ten pads at 40 um pitch, strobes in the middle
* pad order dq0 dq1 dq2 dq3 dqs_t dqs_c dq4 dq5 dq6 dq7, taps 0 to 9
* dq1 is the victim bit, the others are loads
.subckt lane pad_dq0 pad_dq1 pad_dq2 pad_dq3 pad_dq4 pad_dq5 pad_dq6 pad_dq7 pad_st pad_sc
+ gate_in fine0 fine1 fine2 trim0 trim1 trim2 trim3 trim4 tcode0 tcode1 tcode2 tcode3 tcode4
+ code0 code1 code2 code3 code4 q0 q1 q2 q3 rclk odt_n vddq vdd_bit vdd_strobe vdd_rest vdd_trip vss

* strobe path at the middle of the byte
Xstrobe pad_st pad_sc wt4 wc5 trim0 trim1 trim2 trim3 trim4 gate_in fine0 fine1 fine2
+ tcode0 tcode1 tcode2 tcode3 tcode4 ws_mid wsb_mid wg_mid rclk wv_mid odt_n vddq vdd_strobe vdd_trip vss
+ strobe_path

* strobe_t route from tap 4 to both ends
Xwt0 wt0 wt1 byte_wire len=40
Xwt1 wt1 wt2 byte_wire len=40
Xwt2 wt2 wt3 byte_wire len=40
Xwt3 wt3 wt4 byte_wire len=40
Xwt4 wt4 wt5 byte_wire len=40
Xwt5 wt5 wt6 byte_wire len=40
Xwt6 wt6 wt7 byte_wire len=40
Xwt7 wt7 wt8 byte_wire len=40
Xwt8 wt8 wt9 byte_wire len=40

* strobe_c route from tap 5 to both ends
Xwc0 wc0 wc1 byte_wire len=40
Xwc1 wc1 wc2 byte_wire len=40
Xwc2 wc2 wc3 byte_wire len=40
Xwc3 wc3 wc4 byte_wire len=40
Xwc4 wc4 wc5 byte_wire len=40
Xwc5 wc5 wc6 byte_wire len=40
Xwc6 wc6 wc7 byte_wire len=40
Xwc7 wc7 wc8 byte_wire len=40
Xwc8 wc8 wc9 byte_wire len=40

* sl_delayed to the eight deskew cells
Xws_left ws_mid ws4 byte_wire len=20
Xws_right ws_mid ws5 byte_wire len=20
Xws0 ws0 ws1 byte_wire len=40
Xws1 ws1 ws2 byte_wire len=40
Xws2 ws2 ws3 byte_wire len=40
Xws3 ws3 ws4 byte_wire len=40
Xws5 ws5 ws6 byte_wire len=40
Xws6 ws6 ws7 byte_wire len=40
Xws7 ws7 ws8 byte_wire len=40
Xws8 ws8 ws9 byte_wire len=40

* slb_delayed runs an equal dummy route so both phases see one load
Xwsb_left wsb_mid wsb4 byte_wire len=20
Xwsb_right wsb_mid wsb5 byte_wire len=20
Xwsb0 wsb0 wsb1 byte_wire len=40
Xwsb1 wsb1 wsb2 byte_wire len=40
Xwsb2 wsb2 wsb3 byte_wire len=40
Xwsb3 wsb3 wsb4 byte_wire len=40
Xwsb5 wsb5 wsb6 byte_wire len=40
Xwsb6 wsb6 wsb7 byte_wire len=40
Xwsb7 wsb7 wsb8 byte_wire len=40
Xwsb8 wsb8 wsb9 byte_wire len=40

* read gate to sixteen NANDs and eight demux resets
Xwg_left wg_mid wg4 byte_wire len=20
Xwg_right wg_mid wg5 byte_wire len=20
Xwg0 wg0 wg1 byte_wire len=40
Xwg1 wg1 wg2 byte_wire len=40
Xwg2 wg2 wg3 byte_wire len=40
Xwg3 wg3 wg4 byte_wire len=40
Xwg5 wg5 wg6 byte_wire len=40
Xwg6 wg6 wg7 byte_wire len=40
Xwg7 wg7 wg8 byte_wire len=40
Xwg8 wg8 wg9 byte_wire len=40

* vtrip to sixteen comparators, beside the strobe routes
Xwv_left wv_mid wv4 byte_wire len=20
Xwv_right wv_mid wv5 byte_wire len=20
Xwv0 wv0 wv1 byte_wire len=40
Xwv1 wv1 wv2 byte_wire len=40
Xwv2 wv2 wv3 byte_wire len=40
Xwv3 wv3 wv4 byte_wire len=40
Xwv5 wv5 wv6 byte_wire len=40
Xwv6 wv6 wv7 byte_wire len=40
Xwv7 wv7 wv8 byte_wire len=40
Xwv8 wv8 wv9 byte_wire len=40

* victim
Xdq1 pad_dq1 wt1 wc1 wg1 wv1 ws1 code0 code1 code2 code3 code4 q0 q1 q2 q3 odt_n vddq vdd_bit vss bit

* loads
Xdq0 pad_dq0 wt0 wc0 wg0 wv0 ws0 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit
Xdq2 pad_dq2 wt2 wc2 wg2 wv2 ws2 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit
Xdq3 pad_dq3 wt3 wc3 wg3 wv3 ws3 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit
Xdq4 pad_dq4 wt6 wc6 wg6 wv6 ws6 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit
Xdq5 pad_dq5 wt7 wc7 wg7 wv7 ws7 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit
Xdq6 pad_dq6 wt8 wc8 wg8 wv8 ws8 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit
Xdq7 pad_dq7 wt9 wc9 wg9 wv9 ws9 code0 code1 code2 code3 code4 odt_n vddq vdd_rest vss load_bit

* demux resets of the seven load bits
Cdemux_gate0 wg0 vss {0.5f*cap_scale}
Cdemux_gate2 wg2 vss {0.5f*cap_scale}
Cdemux_gate3 wg3 vss {0.5f*cap_scale}
Cdemux_gate6 wg6 vss {0.5f*cap_scale}
Cdemux_gate7 wg7 vss {0.5f*cap_scale}
Cdemux_gate8 wg8 vss {0.5f*cap_scale}
Cdemux_gate9 wg9 vss {0.5f*cap_scale}
.ends lane
