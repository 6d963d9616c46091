* ------------------------------------------------------------------------------
* txpll_halfadder.spice: XOR frequency doubler and AND strobe
* ------------------------------------------------------------------------------
.subckt txpll_halfadder vdd vss s1 s2 xo ao

* ---- true and complement inputs ----
* The static XOR and AND follow fig. 4 of "A dual-band CMOS voltage-controlled oscillator
* of an arithmetic functionality with a 50% duty cycle buffer".
* The true inputs pass an always-on pass gate that matches the complement inverter's
* delay. Without it the XOR high pulses alternated 42% and 54% (design note "osc: XOR
* high pulses alternated 42% / 54%").
XMT1N s1t vdd s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, always on
XMT1P s1t vss s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complement inverter into 5.8 fF: inverter_tt.csv, wn 1, about 41 ps
XMI1N s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N s2t vdd s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, always on
XMT2P s2t vss s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complement inverter, as XMI1P
XMI2N s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- XOR, xo = s1 XOR s2 ----
* s1 and s2 must see the same gate load in the same position, so every series stack is
* split into two half-width stacks with the input order swapped. Each stack is 1 um NMOS
* and 2 um PMOS, with the pass gates and complement inverters above at twice their first
* size: at half these widths xo's slow edges into the output buffer's gate set clk_out's
* pulses at 45.4 to 54.4% at ff_cold (design note "duty: XOR edges too slow at ff_cold").
* pull-down, s1 = s2
XMXN1 xo s1t xa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN2 xa1 s2t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN3 xo s2t xa2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ swapped order
XMXN4 xa2 s1t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN5 xo s1b xa3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN6 xa3 s2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN7 xo s2b xa4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ swapped order
XMXN8 xa4 s1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up, s1 != s2
XMXP1 xb1 s1t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP2 xo s2b xb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP3 xb2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ swapped order
XMXP4 xo s1t xb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP5 xb3 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP6 xo s2t xb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP7 xb4 s2t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ swapped order
XMXP8 xo s1b xb4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- AND, ao = s1 AND s2 ----
* NAND2 of swapped half stacks
XMAN1 nd s1 aa1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAN2 aa1 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAN3 nd s2 aa2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ swapped order
XMAN4 aa2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAP1 nd s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2 nd s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter into 4.3 fF: inverter_tt.csv, wn 0.5, about 56 ps
XMAIP ao nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAIN ao nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends txpll_halfadder
