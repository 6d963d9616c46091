* ------------------------------------------------------------------------------
* txpll_ring.spice: four-stage latch-load ring, replica-biased tail
* ------------------------------------------------------------------------------
* Delay cell after "A dual-band CMOS voltage-controlled oscillator of an arithmetic
* functionality with a 50% duty cycle buffer", section II, fig. 2, eq. 1-4.
* Junction areas: ad = as = W x 0.29 um (all fingers), pd = ps = nf x 2 (W/nf + 0.29 um).

.subckt txpll_ring_stage vdd vss vbn inp inn outp outn

* input pair and latch
XM1  outn inp  tail  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 6.25 uA/um at 100 uA into itail: nfet_01v8_tt.csv, L 0.15, gm/ID 14.8; l=0.3 reached only 400 MHz
XM2  outp inn  tail  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XM1
XMN2 outn outp ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ half the pair; sets the swing; nfet_01v8_tt.csv, L 0.15, gm/ID 13.3
XMN3 outp outn ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as XMN2

* loads
XMP2 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ common mode 0.95 to 1.05 V: pfet_01v8_tt.csv, L 0.15, 8.3 uA/um
XMP3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ as XMP2
XMUP outp vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, holds the low level up; standby pull-up
XMUN outn vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUP

* tails
XMT  tail  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9       $ 5 units against XMD's 5: I(itail); l=0.3 for tail flicker
XML  ltail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74    $ 3 units: 0.6 I(itail), so the swing tracks the current
.ends txpll_ring_stage

.subckt txpll_ring vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n

* tail reference
* The reference's drain rd is held by XMC at the replica's pair-tail voltage rt, so the
* tails copy I(itail) at their own drain voltage. The gate sits on itail, so the input
* stays a diode to the DAC and the pump.
XMD  rd    itail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9    $ 5 mirror units of 2 um; 10 uA/um at 100 uA, nfet_01v8_tt.csv, L 0.3, VGS 0.81 V, gm/ID 10.9; 4 units put band 0 code 0 at 1.15 GHz, ss_hot
XMC  itail rc    rd  vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ follower at the pair's current density (I(itail) in 16 um), so rd = rc - VGS(pair) = rt; 8 um fingers as the pair

* replica stage
* One stage at its balance point (inputs on outputs), biased from vbn like the ring's.
XRM1  rc rc rt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ copy of XM1
XRM2  rc rc rt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ copy of XM2
XRMN2 rc rc rlt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ copy of XMN2
XRMN3 rc rc rlt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ copy of XMN3
XRMP2 rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ copy of XMP2
XRMP3 rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ copy of XMP3
XRMUP rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMUP
XRMUN rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMUN
XRMT  rt  vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9         $ copy of XMT
XRML  rlt vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74      $ copy of XML

* enable
* With en low vbn is grounded and the always-on PMOS hold every output at vdd; the
* replica's rc then rises, so XMC is fully on and itail is a diode at wake.
XMSW vbn en  itail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pass gate, gates only; low threshold, since itail sits near 0.8 to 1.2 V, where both halves of a standard pass gate are barely on
XMSP vbn enb itail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ its PMOS half, the type's least L
XMSD vbn enb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down
XMIP enb en  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMIN enb en  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ring, twisted at stage 1
X1 vdd vss vbn o4n o4p o1p o1n txpll_ring_stage
X2 vdd vss vbn o1p o1n o2p o2n txpll_ring_stage
X3 vdd vss vbn o2p o2n o3p o3n txpll_ring_stage
X4 vdd vss vbn o3p o3n o4p o4n txpll_ring_stage
.ends txpll_ring
