* ------------------------------------------------------------------------------
* txpll_osc.spice: ring, duty buffers and half adder
* ------------------------------------------------------------------------------
.subckt txpll_osc vdd vss en itail ib_buf xo ao ckdiv

* ---- blocks ----
* This level above the leaf cells is included by decks and never listed as a cell.
XR vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n txpll_ring
* Every ring stage drives one buffer, so the taps stay 45 degrees apart. Stages 1 and 3
* give s1 and s2 (90 degrees apart), stage 2 gives ckdiv, and XB4 is a dummy loaded like
* ckdiv.
XB1 vdd vss en ib_buf o1p o1n s1 txpll_dutybuf
XB2 vdd vss en ib_buf o2p o2n ckdiv txpll_dutybuf
XB3 vdd vss en ib_buf o3p o3n s2 txpll_dutybuf
XB4 vdd vss en ib_buf o4p o4n dum txpll_dutybuf
* xo at twice the ring rate to clk_out, ao a 25% strobe at the ring rate
XH vdd vss s1 s2 xo ao txpll_halfadder

* ---- wire loads, 0.1 fF/um estimates ----
* ring outputs, about 30 um each
Cw_o1p o1p vss 3f
Cw_o1n o1n vss 3f
Cw_o2p o2p vss 3f
Cw_o2n o2n vss 3f
Cw_o3p o3p vss 3f
Cw_o3n o3n vss 3f
Cw_o4p o4p vss 3f
Cw_o4n o4n vss 3f
* buffer outputs to the half adder, about 30 um each
Cw_s1 s1 vss 3f
Cw_s2 s2 vss 3f
* divider clock and its dummy, about 30 um each
Cw_ckdiv ckdiv vss 3f
Cw_dum dum vss 3f
* the divider's clock input on the dummy, a 2 um / 1 um TSPC inverter pair
Cdum_div dum vss 5f
* half adder outputs, about 20 um each
Cw_xo xo vss 2f
Cw_ao ao vss 2f
.ends txpll_osc
