* txpll tune fixture: oscillator core, DAC, pump at rest and bias, with their real loads.
* Included by bench/tune.sp and by the ring-gain decks of bench/loop.py. The blocks stand
* as in txpll_core, at the top level so that the pump's output pin can be probed (R4); the
* pump is at rest (up and dn low, as the PFD holds them with pen low), the divider's input
* capacitance loads ckdiv, and the output buffers drive the serializer's 50 fF.
* Expects: .param vdd, and the deck's sources on band0_l..band4_l and code0_l..code10_l (the
* buffers' inputs); nets named as below. Every digital input is driven by a kit buf_2 with real edges.

Vdd vdd 0 {vdd}

* Logic levels, each through a kit buffer standing for the logic's output cell; up and dn
* through kit buffers held low stand for the PFD's outputs with pen low (pump at rest).
* en is high from t = 0; the tune bench steps it for its start run by altering the pulse.
ven     en_l     0 DC {vdd} PULSE({vdd} {vdd} 0 100p 100p 1 2)
vup     up_l     0 0
vdn     dn_l     0 0
xben     en_l     0 0 vdd vdd en      sky130_fd_sc_hd__buf_2
xbup     up_l     0 0 vdd vdd up      sky130_fd_sc_hd__buf_2
xbdn     dn_l     0 0 vdd vdd dn      sky130_fd_sc_hd__buf_2
xbb0  band0_l  0 0 vdd vdd band0  sky130_fd_sc_hd__buf_2
xbb1  band1_l  0 0 vdd vdd band1  sky130_fd_sc_hd__buf_2
xbb2  band2_l  0 0 vdd vdd band2  sky130_fd_sc_hd__buf_2
xbb3  band3_l  0 0 vdd vdd band3  sky130_fd_sc_hd__buf_2
xbb4  band4_l  0 0 vdd vdd band4  sky130_fd_sc_hd__buf_2
xbc0  code0_l  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2
xbc1  code1_l  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
xbc2  code2_l  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
xbc3  code3_l  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
xbc4  code4_l  0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
xbc5  code5_l  0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
xbc6  code6_l  0 0 vdd vdd code6  sky130_fd_sc_hd__buf_2
xbc7  code7_l  0 0 vdd vdd code7  sky130_fd_sc_hd__buf_2
xbc8  code8_l  0 0 vdd vdd code8  sky130_fd_sc_hd__buf_2
xbc9  code9_l  0 0 vdd vdd code9  sky130_fd_sc_hd__buf_2
xbc10 code10_l 0 0 vdd vdd code10 sky130_fd_sc_hd__buf_2

* The blocks, connected as in txpll_core.
xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac  vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac
xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump
xosc  vdd 0 en itail ib_buf xo ao ckdiv txpll_osc
* The divider's clock input (its en NAND, 2.7 fF measured at tt) stands on ckdiv as its load.
Cdivin ckdiv 0 2.7f
xob1  vdd 0 en xo clk_out txpll_outbuf
xob2  vdd 0 en ao strobe  txpll_outbuf
* The serializer's inputs (specification: 50 fF each).
Cser1 clk_out 0 50f
Cser2 strobe  0 50f
* Wire loads: the same estimates as in txpll_core.
Cw_itail  itail  0 8f
Cw_ckdiv  ckdiv  0 4f
Cw_up     up     0 3f
Cw_dn     dn     0 3f
Cw_xo     xo     0 3f
Cw_ao     ao     0 3f
Cw_ipref  ip_ref 0 5f
