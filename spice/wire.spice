* Byte-level routes, one coupled pi section of the whole bundle per call
* M7, four tracks wide, 3 ohm/um and 0.2 fF/um per route. Of the 0.2 fF/um, 0.1 goes to the
* layers above and below (ground) and 0.05 to each neighbour at minimum spacing.
* Track order: supply, strobe_t, strobe_c, gate, sl, slb, supply, vtrip, supply.
* vtrip sits between supply tracks, so its whole 0.2 fF/um goes to ground.
.subckt byte_bundle t_a c_a g_a s_a sb_a v_a t_b c_b g_b s_b sb_b v_b len=40

* series resistance
Rt t_a t_b {3*len*res_scale*wire_scale}
Rc c_a c_b {3*len*res_scale*wire_scale}
Rg g_a g_b {3*len*res_scale*wire_scale}
Rs s_a s_b {3*len*res_scale*wire_scale}
Rsb sb_a sb_b {3*len*res_scale*wire_scale}
Rv v_a v_b {3*len*res_scale*wire_scale}

* ground share, with the supply neighbour of the two outer tracks
Ct_a t_a 0 {0.075f*len*cap_scale*wire_scale}
Ct_b t_b 0 {0.075f*len*cap_scale*wire_scale}
Cc_a c_a 0 {0.05f*len*cap_scale*wire_scale}
Cc_b c_b 0 {0.05f*len*cap_scale*wire_scale}
Cg_a g_a 0 {0.05f*len*cap_scale*wire_scale}
Cg_b g_b 0 {0.05f*len*cap_scale*wire_scale}
Cs_a s_a 0 {0.05f*len*cap_scale*wire_scale}
Cs_b s_b 0 {0.05f*len*cap_scale*wire_scale}
Csb_a sb_a 0 {0.075f*len*cap_scale*wire_scale}
Csb_b sb_b 0 {0.075f*len*cap_scale*wire_scale}
Cv_a v_a 0 {0.1f*len*cap_scale*wire_scale}
Cv_b v_b 0 {0.1f*len*cap_scale*wire_scale}

* neighbour coupling
Ctc_a t_a c_a {0.025f*len*cap_scale*wire_scale}
Ctc_b t_b c_b {0.025f*len*cap_scale*wire_scale}
Ccg_a c_a g_a {0.025f*len*cap_scale*wire_scale}
Ccg_b c_b g_b {0.025f*len*cap_scale*wire_scale}
Cgs_a g_a s_a {0.025f*len*cap_scale*wire_scale}
Cgs_b g_b s_b {0.025f*len*cap_scale*wire_scale}
Cssb_a s_a sb_a {0.025f*len*cap_scale*wire_scale}
Cssb_b s_b sb_b {0.025f*len*cap_scale*wire_scale}
.ends byte_bundle

* Spine repeater of sl_delayed and its dummy, non-inverting so the two spines keep their phases
.subckt spine_repeater in out vdd vss
* input stage, fanout of four
Nin_p mid in vdd vdd pmos_lvt l=21n nfin=20 asej=17820e-18 adej=17820e-18 psej=606n pdej=606n
Nin_n mid in vss vss nmos_lvt l=21n nfin=15 asej=13365e-18 adej=13365e-18 psej=471n pdej=471n
* output stage, 60 ps pulses over 80 um at ss with doubled wires
Nout_p out mid vdd vdd pmos_lvt l=21n nfin=80 asej=71280e-18 adej=71280e-18 psej=2226n pdej=2226n
Nout_n out mid vss vss nmos_lvt l=21n nfin=60 asej=53460e-18 adej=53460e-18 psej=1686n pdej=1686n
Cw_mid mid vss {0.15f*wire_scale*cap_scale}
.ends spine_repeater
