* ------------------------------------------------------------------------------
* txpll_core.spice: the analog blocks of txpll, joined
* ------------------------------------------------------------------------------
.subckt txpll_core vdd vss en pen div_rst ref r0 r1 band0 band1 band2 band3 band4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ clk_out strobe fb sign valid

* ---- blocks ----
* This level above the leaf cells is included by decks and never listed as a cell. Kit
* buffers outside drive the logic's outputs, and clk_out and strobe each see the
* serializer's 50 fF.
* bias, ib_ring straight into itail as the floor current
xbias vdd vss en ib_dac ib_pump ib_buf itail vref txpll_bias
* integral path, i_band + i_code into itail and ip_ref for the pump
xdac  vdd vss en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac
* proportional path, I_p into R || C_p and the gm stage into itail
xpump vdd vss en ib_pump ip_ref up dn vref itail txpll_pump
* oscillator core, ckdiv from stage 2
xosc  vdd vss en itail ib_buf xo ao ckdiv txpll_osc
* divider, PFD and retiming flop
xdiv  vdd vss en div_rst ckdiv r0 r1 fb txpll_div
xpfd  vdd vss pen ref fb up dn txpll_pfd
xbbpd vdd vss pen ref up dn sign valid txpll_bbpd
* output buffers
xob1  vdd vss en xo clk_out txpll_outbuf
xob2  vdd vss en ao strobe  txpll_outbuf

* ---- wire loads ----
* estimates at 0.1 fF/um on metal 1 and 2, from a floorplan of about 150 um x 120 um
* with the oscillator in the middle
Cw_itail  itail  vss 8f   $ DAC and pump outputs to the ring's tail input, 80 um
Cw_ckdiv  ckdiv  vss 4f   $ stage-2 buffer to the divider, 40 um
Cw_fb     fb     vss 10f  $ divider to PFD, retiming flop and logic edge, 100 um
Cw_ref    ref    vss 6f   $ reference to PFD and retiming flop, 60 um
Cw_up     up     vss 3f   $ PFD to pump, 30 um
Cw_dn     dn     vss 3f   $ PFD to pump, 30 um
Cw_xo     xo     vss 3f   $ half adder to clk_out buffer, 30 um
Cw_ao     ao     vss 3f   $ half adder to strobe buffer, 30 um
Cw_ipref  ip_ref vss 5f   $ DAC to pump reference, 50 um
.ends txpll_core
