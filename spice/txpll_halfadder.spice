* txpll_halfadder: static CMOS XOR and AND, the frequency doubler of "A dual-band CMOS
* voltage-controlled oscillator of an arithmetic functionality with a 50% duty cycle
* buffer", fig. 4. xo = s1 XOR s2 (twice the ring rate), ao = s1 AND s2 (25% strobe).
* Ports: vdd vss s1 s2 xo ao
* Symmetry: s1 and s2 drive identical structures (one complement inverter, one pass gate,
* the same XOR and NAND gates); every series stack is split into two half-width stacks with
* the input order swapped, so each input sees the same gate load and the same position.
* Delay match: the XOR takes the true inputs through an always-on pass gate (s1t, s2t)
* that matches the complement inverter's delay; without it the high pulses alternated
* 42%/54% (design note osc-xor-skew).
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um).
* Gate loads in the comments: table cgg = gm/(2 pi ft) at |VGS| 1.8 V, L 0.15, tt (nfet_01v8_tt.csv
* 0.86 fF/um, pfet_01v8_tt.csv 1.02 fF/um), so one inverter copy of the table's row wn 0.5 / 1 / 2
* (wp = 2.2 wn) is 1.6 / 3.1 / 6.2 fF; gate only, no junction or wire. Delays: inverter_tt.csv,
* linear between its fanout rows; schematic level, kit models.
* Gate sizes (half stacks at 0.5, PMOS 2x NMOS) are a logic sizing rule and the delay match is set
* by simulation: no table row; the inverter tables balance edges at wp = 2.2 wn, not 2:1.
.subckt txpll_halfadder vdd vss s1 s2 xo ao
XMT1N s1t vdd s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass gate NMOS, always on: delay of the complement inverter; set by simulation, no table basis
XMT1P s1t vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass gate PMOS, always on
XMI1P s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ complement inverter, 2:1; near the row wn 0.5 (wp 1.1); s1b's load 2.9 fF, about 1.9 copies: inverter_tt.csv, wn 0.5, about 41 ps (fanout 2: 43.0 ps)
XMI1N s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ complement inverter
XMT2N s2t vdd s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass gate NMOS, always on: delay of the complement inverter; set by simulation, no table basis
XMT2P s2t vss s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass gate PMOS, always on
XMI2P s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ complement inverter, 2:1; as XMI1P
XMI2N s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ complement inverter
* XOR pull-down (xo low when s1 = s2): s1.s2 and s1b.s2b, each as two swapped half stacks
XMXN1 xo s1t xa1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half stack, near minimum: xo only drives the outbuf's first gate
XMXN2 xa1 s2t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN3 xo s2t xa2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ swapped order of XMXN1/2
XMXN4 xa2 s1t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN5 xo s1b xa3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN6 xa3 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXN7 xo s2b xa4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ swapped order of XMXN5/6
XMXN8 xa4 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* XOR pull-up (xo high when s1 != s2): (s1 low, s2 high) and (s1 high, s2 low); PMOS 2x NMOS
XMXP1 xb1 s1t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP2 xo s2b xb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP3 xb2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ swapped order of XMXP1/2
XMXP4 xo s1t xb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP5 xb3 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP6 xo s2t xb3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP7 xb4 s2t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ swapped order of XMXP5/6
XMXP8 xo s1b xb4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* AND: NAND2 of two swapped half stacks, then an inverter
XMAN1 nd s1 aa1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half stack
XMAN2 aa1 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAN3 nd s2 aa2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ swapped order
XMAN4 aa2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAP1 nd s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XMAP2 nd s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XMAIP ao nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ AND output inverter, drives the outbuf's first gate (4.3 fF of gate, about 2.8 copies of the row wn 0.5: inverter_tt.csv, wn 0.5, about 56 ps, between fanout 2 at 43.0 and 4 at 75.6 ps)
XMAIN ao nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends txpll_halfadder
