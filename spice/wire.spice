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
