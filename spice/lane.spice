* Umari byte: ten pads at 40 um pitch, strobes in the middle
* pad order dq0 dq1 dq2 dq3 dqs_t dqs_c dq4 dq5 dq6 dq7, taps 0 to 9
* dq1 is the victim bit, the others are loads
.subckt lane pad_dq0 pad_dq1 pad_dq2 pad_dq3 pad_dq4 pad_dq5 pad_dq6 pad_dq7 pad_st pad_sc
+ gate_in fine0 fine1 fine2 trim0 trim1 trim2 trim3 trim4 tcode0 tcode1 tcode2 tcode3 tcode4
+ code0 code1 code2 code3 code4 boost0 boost1 q0 q1 q2 q3 rclk odt_n vddq vdd_bit vdd_eq vdd_strobe vdd_rest
+ vdd_trip vss

* strobe path at the middle of the byte
Xstrobe pad_st pad_sc wt4 wc5 trim0 trim1 trim2 trim3 trim4 gate_in fine0 fine1 fine2
+ tcode0 tcode1 tcode2 tcode3 tcode4 ws_mid wsb_mid wg_mid rclk wv_mid odt_n vddq vdd_strobe vdd_trip vss
+ strobe_path

* byte routes, each section strobe_t strobe_c gate sl slb vtrip at both ends
* The strobe pads are at taps 4 and 5, so wt_mid and wc_mid are plain midpoints of the strobe
* routes. slb_delayed runs an equal dummy route so both phases see one load.
Xbundle_left wt_mid wc_mid wg_mid ws_mid wsb_mid wv_mid wt4 wc4 wg4 ws4 wsb4 wv4 byte_bundle len=20
Xbundle_right wt_mid wc_mid wg_mid ws_mid wsb_mid wv_mid wt5 wc5 wg5 ws5 wsb5 wv5 byte_bundle len=20
Xbundle0 wt0 wc0 wg0 ws0 wsb0 wv0 wt1 wc1 wg1 ws1 wsb1 wv1 byte_bundle len=40
Xbundle1 wt1 wc1 wg1 ws1_in wsb1_in wv1 wt2 wc2 wg2 ws2 wsb2 wv2 byte_bundle len=40
Xbundle2 wt2 wc2 wg2 ws2 wsb2 wv2 wt3 wc3 wg3 ws3 wsb3 wv3 byte_bundle len=40
Xbundle3 wt3 wc3 wg3 ws3_in wsb3_in wv3 wt4 wc4 wg4 ws4 wsb4 wv4 byte_bundle len=40
Xbundle5 wt5 wc5 wg5 ws5 wsb5 wv5 wt6 wc6 wg6 ws6_in wsb6_in wv6 byte_bundle len=40
Xbundle6 wt6 wc6 wg6 ws6 wsb6 wv6 wt7 wc7 wg7 ws7 wsb7 wv7 byte_bundle len=40
Xbundle7 wt7 wc7 wg7 ws7 wsb7 wv7 wt8 wc8 wg8 ws8_in wsb8_in wv8 byte_bundle len=40
Xbundle8 wt8 wc8 wg8 ws8 wsb8 wv8 wt9 wc9 wg9 ws9 wsb9 wv9 byte_bundle len=40

* spine repeaters, powered with the strobe path
Xrepeat_sl3 ws3_in ws3 vdd_strobe vss spine_repeater
Xrepeat_sl1 ws1_in ws1 vdd_strobe vss spine_repeater
Xrepeat_sl6 ws6_in ws6 vdd_strobe vss spine_repeater
Xrepeat_sl8 ws8_in ws8 vdd_strobe vss spine_repeater
Xrepeat_slb3 wsb3_in wsb3 vdd_strobe vss spine_repeater
Xrepeat_slb1 wsb1_in wsb1 vdd_strobe vss spine_repeater
Xrepeat_slb6 wsb6_in wsb6 vdd_strobe vss spine_repeater
Xrepeat_slb8 wsb8_in wsb8 vdd_strobe vss spine_repeater

* victim
Xdq1 pad_dq1 wt1 wc1 wg1 wv1 ws1 code0 code1 code2 code3 code4 boost0 boost1 q0 q1 q2 q3 odt_n vddq vdd_bit
+ vdd_eq vss bit

* loads
Xdq0 pad_dq0 wt0 wc0 wg0 wv0 ws0 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit
Xdq2 pad_dq2 wt2 wc2 wg2 wv2 ws2 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit
Xdq3 pad_dq3 wt3 wc3 wg3 wv3 ws3 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit
Xdq4 pad_dq4 wt6 wc6 wg6 wv6 ws6 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit
Xdq5 pad_dq5 wt7 wc7 wg7 wv7 ws7 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit
Xdq6 pad_dq6 wt8 wc8 wg8 wv8 ws8 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit
Xdq7 pad_dq7 wt9 wc9 wg9 wv9 ws9 code0 code1 code2 code3 code4 boost0 boost1 odt_n vddq vdd_rest vss load_bit

* demux resets of the seven load bits
Cdemux_gate0 wg0 vss {0.5f*cap_scale}
Cdemux_gate2 wg2 vss {0.5f*cap_scale}
Cdemux_gate3 wg3 vss {0.5f*cap_scale}
Cdemux_gate6 wg6 vss {0.5f*cap_scale}
Cdemux_gate7 wg7 vss {0.5f*cap_scale}
Cdemux_gate8 wg8 vss {0.5f*cap_scale}
Cdemux_gate9 wg9 vss {0.5f*cap_scale}
.ends lane
