* Bench DRAM output driver: open-drain pull-down of r_on ohm while ctl is 1
* ctl runs 0 to 1 with 25 ps linear edges from model/burst.py. The driver belongs to the test
* bench, not to the receiver, so a behavioural conductance stands in for its transistor.
.subckt dram_driver pad ctl r_on=90
Bpull pad 0 I = v(pad)*v(ctl)/r_on
.ends dram_driver
