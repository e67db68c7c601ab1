# Receiver pins on the bottom edge, controller pins on the top edge
set_io_pin_constraint -region bottom:* -pin_names {rclk q* gate_in gate_fine* tcode* trim* deskew* boost*}
set_io_pin_constraint -region top:* -pin_names {clk rst_n reg_* read_* word* training_*}
