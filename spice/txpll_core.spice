* txpll_core: every analog block of txpll, joined as in the architecture's block diagram.
* A level above the leaf cells: included by decks, never listed as a cell.
* Wire loads Cw_* are estimates of the routing between blocks (0.1 fF/um on metal 1/2,
* lengths from a floorplan of about 150 um x 120 um with the oscillator in the middle).
*
* Ports: supply; the logic's outputs (en, pen, div_rst, r0, r1, band, code; each driven by a
* kit buffer outside); the reference; the outputs clk_out and strobe (to the serializer's
* 50 fF, outside), and fb and sign to the logic.
.subckt txpll_core vdd vss en pen div_rst ref r0 r1 band0 band1 band2 band3 band4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ clk_out strobe fb sign valid
* Bias: beta multiplier; ib_ring is a floor current straight into the ring's tail node.
xbias vdd vss en ib_dac ib_pump ib_buf itail vref txpll_bias
* Integral path: band and code set i_band + i_code into itail, and ip_ref for the pump (R9).
xdac  vdd vss en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac
* Proportional path: up/dn switch I_p into R || C_p; its gm adds i_prop into itail.
xpump vdd vss en ib_pump ip_ref up dn vref itail txpll_pump
* Oscillator core: ring, four duty buffers, half adder; ckdiv from stage 2.
xosc  vdd vss en itail ib_buf xo ao ckdiv txpll_osc
xdiv  vdd vss en div_rst ckdiv r0 r1 fb txpll_div
xpfd  vdd vss pen ref fb up dn txpll_pfd
xbbpd vdd vss pen ref up dn sign valid txpll_bbpd
xob1  vdd vss en xo clk_out txpll_outbuf
xob2  vdd vss en ao strobe  txpll_outbuf
* Wire loads (estimates).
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
