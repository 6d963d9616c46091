* txpll_osc: the oscillator core, a level above the leaf cells (included by decks, never
* listed as a cell): txpll_ring, four txpll_dutybuf, txpll_halfadder and the wire loads
* between them.
* Ports: vdd vss en itail ib_buf xo ao ckdiv
*   itail: the ring's tuning current (DAC + pump + bias floor), sourced in.
*   ib_buf: the four duty buffers' shared bias net, sunk by txpll_bias (20 uA, 5 uA each).
*   xo: XOR, twice the ring rate (to the clk_out outbuf); ao: AND, 25% strobe at the ring
*   rate (to the strobe outbuf); ckdiv: divider clock from the stage-2 buffer.
* Taps (four stages of 45 degrees, every stage loaded by one buffer):
*   stage 1 -> XB1 -> s1; stage 3 -> XB3 -> s2 (90 degrees after s1);
*   stage 2 -> XB2 -> ckdiv; stage 4 -> XB4 -> dum, the dummy, loaded like ckdiv: the same
*   wire estimate plus Cdum_div = 5 fF standing for the divider's clock input (a 2 um/1 um
*   inverter pair of the TSPC divider, about 5 fF).
* Wire loads: estimates, 0.1 fF/um on metal 1 and 2; lengths in the comments.
.subckt txpll_osc vdd vss en itail ib_buf xo ao ckdiv
XR vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n txpll_ring
XB1 vdd vss en ib_buf o1p o1n s1 txpll_dutybuf
XB2 vdd vss en ib_buf o2p o2n ckdiv txpll_dutybuf
XB3 vdd vss en ib_buf o3p o3n s2 txpll_dutybuf
XB4 vdd vss en ib_buf o4p o4n dum txpll_dutybuf
XH vdd vss s1 s2 xo ao txpll_halfadder
* ring outputs: stage to next stage and to its buffer, about 30 um each, all alike
Cw_o1p o1p vss 3f
Cw_o1n o1n vss 3f
Cw_o2p o2p vss 3f
Cw_o2n o2n vss 3f
Cw_o3p o3p vss 3f
Cw_o3n o3n vss 3f
Cw_o4p o4p vss 3f
Cw_o4n o4n vss 3f
* buffer outputs to the half adder, about 30 um each, equal by symmetry
Cw_s1 s1 vss 3f
Cw_s2 s2 vss 3f
* divider clock buffer output to the cell edge, about 30 um; the dummy gets the same
Cw_ckdiv ckdiv vss 3f
Cw_dum dum vss 3f
Cdum_div dum vss 5f
* half adder outputs to the cell edge, about 20 um each
Cw_xo xo vss 2f
Cw_ao ao vss 2f
.ends txpll_osc
