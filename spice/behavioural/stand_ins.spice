* Behavioural stand-ins for closing the lane before the transistor cells
* Same names and ports as the leaf cells. Never part of a signed-off run.

.model bhv_switch sw vt=0.35 vh=0.05 ron=200 roff=1g

* Level restore with about 8 ps of edge
.subckt bhv_buffer a y vdd vss
B1 x vss V = v(vdd)*0.5*(1+tanh((v(a)-v(vdd)/2)*40))
R1 x y 400
C1 y vss 15f
.ends bhv_buffer

.subckt bhv_latch d q clk vdd vss
S1 d store clk vss bhv_switch
C1 store vss 5f
Xout store q vdd vss bhv_buffer
.ends bhv_latch

.subckt bhv_flop d q clk vdd vss
Binv clkb vss V = v(vdd)-v(clk)
Xmaster d mid clkb vdd vss bhv_latch
Xslave mid q clk vdd vss bhv_latch
.ends bhv_flop

.subckt comparator pin strobe gate vtrip out vdd vss
Rlp strobe strobe_lp 7k
Clp strobe_lp vss 10f
Bamp amp vss V = v(vdd)*0.5*(1+tanh((v(pin)-v(strobe_lp)+0.04)*60))
Ramp amp amp_d 1k
Camp amp_d vss 15f
Bnand nand vss V = v(vdd) - (v(vdd)-v(amp_d))*0.5*(1+tanh((v(gate)-v(vdd)/2)*40))
Xout nand out vdd vss bhv_buffer
.ends comparator

.subckt strobe_receiver strobe_t strobe_c trim0 trim1 trim2 trim3 trim4 sl slb vdd vss
Bsl x vss V = v(vdd)*0.5*(1+tanh((v(strobe_t)-v(strobe_c))*80))
Bslb xb vss V = v(vdd)*0.5*(1-tanh((v(strobe_t)-v(strobe_c))*80))
Xsl x sl vdd vss bhv_buffer
Xslb xb slb vdd vss bhv_buffer
.ends strobe_receiver

.subckt gate_delay sl slb gate_in fine0 fine1 fine2 sl_delayed slb_delayed gate rclk vdd vss
Bsl x vss V = v(vdd)*0.5*(1+tanh((v(sl)-v(vdd)/2)*40))
Rsl x sl_delayed 50
Bslb xb vss V = v(vdd)*0.5*(1+tanh((v(slb)-v(vdd)/2)*40))
Rslb xb slb_delayed 50
Rg gate_in g1 4k
Cg g1 vss 50f
Bg x2 vss V = v(vdd)*0.5*(1+tanh((v(g1)-v(vdd)/2)*40))
Rgo x2 gate 50
* rclk toggles on sl rising, held low by the gate
Bnq nq vss V = (v(vdd)-v(rclk))*0.5*(1+tanh((v(gate)-v(vdd)/2)*40))
Xdiv nq rclk sl_delayed vdd vss bhv_flop
.ends gate_delay

.subckt deskew sl_delayed code0 code1 code2 code3 code4 sl_copy slb_copy vdd vss
X1 sl_delayed n1 vdd vss bhv_buffer
R1 n1 n2 1k
C1 n2 vss 25f
X2 n2 n3 vdd vss bhv_buffer
R2 n3 n4 1k
C2 n4 vss 25f
X3 n4 sl_copy vdd vss bhv_buffer
Binv nb vss V = v(vdd)-v(n4)
X4 nb slb_copy vdd vss bhv_buffer
.ends deskew

.subckt steering out_a out_b sl_copy sn vdd vss
Bsel sel vss V = v(vdd)*0.5*(1-tanh((v(sl_copy)-v(vdd)/2)*40)*tanh((v(sn)-v(vdd)/2)*40))
* A on when sl differs from sn; on edges turning on lag by the RC
Ren_a sel en_a_slow 1k
Cen_a en_a_slow vss 15f
Ben_a en_a vss V = min(v(sel), v(en_a_slow))
Ben_b en_b vss V = min(v(vdd)-v(sel), v(vdd)-v(en_a_slow))
Sa out_a held en_a vss bhv_switch
Sb out_b held en_b vss bhv_switch
Cheld held vss 5f
Xsn held sn vdd vss bhv_buffer
.ends steering

.subckt demux sn sl_copy slb_copy gate q0 q1 q2 q3 vdd vss
* clocks delayed to mid-bit
Rck sl_copy ck_d 1k
Cck ck_d vss 20f
Xck ck_d ck vdd vss bhv_buffer
Rckb slb_copy ckb_d 1k
Cckb ckb_d vss 20f
Xckb ckb_d ckb vdd vss bhv_buffer
* even and odd samples, each shifted once
Xe0 sn e0 ck vdd vss bhv_flop
Xe1 e0 e1 ck vdd vss bhv_flop
Xo0 sn o0 ckb vdd vss bhv_flop
Xo1 o0 o1 ckb vdd vss bhv_flop
* phase toggles on ck and is cleared while the gate is low
Bnp np vss V = (v(vdd)-v(phase))*0.5*(1+tanh((v(gate)-v(vdd)/2)*40))
Xphase np phase ck vdd vss bhv_flop
* nibble clock: ckb of bit 3, phase is steady while ckb is high
Bckn ckn vss V = v(ckb)*(v(vdd)-v(phase))/v(vdd)
Rckn ckn ckn_d 1k
Cckn ckn_d vss 20f
Xckn ckn_d ckq vdd vss bhv_buffer
Xq0 e1 q0 ckq vdd vss bhv_flop
Xq1 o1 q1 ckq vdd vss bhv_flop
Xq2 e0 q2 ckq vdd vss bhv_flop
Xq3 o0 q3 ckq vdd vss bhv_flop
.ends demux
