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
XMD  rd     itail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMC  itail  rc    rd  vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XRM1  rc rc rt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM2  rc rc rt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMN2 rc rc rlt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRMN3 rc rc rlt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRMP2 rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRMP3 rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRMUP rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRMUN rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRMT  rt  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XRML  rlt vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* enable (txpll_ring)
XMSW vbn en itail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP vbn enb itail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The tails' drains sit on vdd, so their gates load vbn as in saturation; their current
* is drawn from vdd, never from itail.
XMT1 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMT2 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMT3 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMT4 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XML1 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XML2 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XML3 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
XML4 vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
.ends txpll_ring_input
