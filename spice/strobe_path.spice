* Shared strobe path of the byte: strobe pads, receiver, delay and trip bias
* trip_bias has a supply pin of its own so that a bench can keep it powered through its start-up
.subckt strobe_path pad_t pad_c strobe_t strobe_c trim0 trim1 trim2 trim3 trim4
+ gate_in fine0 fine1 fine2 tcode0 tcode1 tcode2 tcode3 tcode4
+ sl_delayed slb_delayed gate rclk vtrip odt_n vddq vdd vdd_trip vss
Xterm_t pad_t strobe_t odt_n vddq vss termination
Xterm_c pad_c strobe_c odt_n vddq vss termination
Xrx strobe_t strobe_c trim0 trim1 trim2 trim3 trim4 sl slb vdd vss strobe_receiver
Xdelay sl slb gate_in fine0 fine1 fine2 sl_delayed slb_delayed gate rclk vdd vss gate_delay
Xtrip tcode0 tcode1 tcode2 tcode3 tcode4 vtrip vdd_trip vss trip_bias
.ends strobe_path
