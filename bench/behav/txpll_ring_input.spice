* ---------------------------------------------------------------------------
* bench/behav/txpll_ring_input.spice: txpll_ring's tail input, without the ring
* ---------------------------------------------------------------------------
* A bench aid: the lines of txpll_ring that set the voltage of itail (the tail reference
* XMD, its follower XMC and the replica stage), its enable, and the gates of the eight
* tails on vbn, with the same sizes. The settling run's oscillator and the loop model's
* block runs load the DAC and the pump with it, so they see the ring's own itail voltage.
* Change it with txpll_ring (tests/test_ring_input_copy.py compares the two).
.subckt txpll_ring_input vdd vss en itail

* tail reference and replica stage (txpll_ring)
XMD  rd    itail vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.5 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
XMC  itail rc    rd  vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XRM1  rc rc rt  vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.3 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
XRM2  rc rc rt  vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.3 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
XRMN2 rc rc rlt vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMN3 rc rc rlt vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMP2 rc rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.42 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06
XRMP3 rc rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.42 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06
XRMUP rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRMUN rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRMT  rt  vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=33 l=0.5 nf=6 ad=9.57 as=9.57 pd=69.48 ps=69.48
XRML  rlt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* enable (txpll_ring)
XMSW vbn en  itail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP vbn enb itail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD vbn enb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP enb en  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN enb en  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The tails' drains sit on vdd, so their gates load vbn as in saturation; their current
* is drawn from vdd, never from itail.
XMT1 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=139 ps=139
XMT2 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=139 ps=139
XMT3 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=139 ps=139
XMT4 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=139 ps=139
XML1 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
XML2 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
XML3 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
XML4 vdd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
.ends txpll_ring_input
