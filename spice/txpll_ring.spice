* txpll_ring: four-stage differential latch-load ring oscillator, one twist.
* Delay cell after "A dual-band CMOS voltage-controlled oscillator of an arithmetic
* functionality with a 50% duty cycle buffer", section II, fig. 2, eq. 1-4: NMOS input
* pair, diode-connected PMOS loads, cross-coupled NMOS latch; each stage has a pair tail
* and a latch tail, both mirrored from the diode-connected NMOS at itail, so the whole
* ring's current and its frequency follow I(itail).
* Ports: vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n
*   itail: summed tuning current sourced in by the DAC, pump and bias (about 0.8 V above vss).
*   en high runs the ring; en low disconnects the tail gate line vbn from itail and grounds
*   it; the always-on PMOS beside each load then holds all eight outputs at vdd.
* Mirror: pair tail 1.25x and latch tail 0.75x of I(itail) per stage: 8x in all (2 um
*   fingers, l=0.3). Schematic, with the txpll_osc loads and an ideal current into itail
*   (block check): 536 MHz at 100 uA, 602 MHz at 112 uA, 0.78 mA ring current at tt;
*   600 MHz needs about 94 uA at ss_hot and 122 uA at ff_cold. Below about 60-80 uA the
*   ring falls into a slow mode (not started within 24 ns): keep the DAC range above it.
* Tail bias: a plain diode mirror in this cut. A replica (an input-device copy at the
*   load's common-mode level holding the reference's drain at the tails' drain voltage)
*   was tried and was bistable at start-up; it is not in this cut (design note osc-replica).
* Lengths: tails and mirror at l=0.3 (twice minimum, flicker of the tail current is what
*   the ring upconverts most); pair, latch and loads at l=0.15 because at l=0.3 the ring
*   only reached about 400 MHz at 100 uA (1.46 mA) at tt. Lengths and the W of pair, latch and
*   loads are set by these ring runs, not by a table row; the rows cited below are checks at
*   100 uA into itail, tt, at the crossing (pair 62.5 uA and latch 37.5 uA a side).
* Junction areas: ad = as = W x 0.29 um (all fingers), pd = ps = nf x 2 (W/nf + 0.29 um).

.subckt txpll_ring_stage vdd vss vbn inp inn outp outn
* one delay cell: inp high pulls outn low, so outp follows inp (non-inverting pair);
* the ring's 180 degrees come from the twist at stage 1.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair: with w=8 and w=12 loads the ring-alone tuning rose to 300 uA at tt; the w=6 cell with w=8 loads went flat above 100 uA (tails in triode); 62.5 uA in 8 um = 7.8 uA/um: nfet_01v8_tt.csv, L 0.15, gm/ID 14, ft 25 GHz
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair, same as XM1
XMN2 outn outp ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ latch: half the pair width; regenerates the edge, sets the swing (0.3 to 1.5 V at tt); a ratio; 37.5 uA in 4 um = 9.4 uA/um: nfet_01v8_tt.csv, L 0.15, gm/ID 13.3
XMN3 outp outn ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ latch, same as XMN2
XMP2 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ diode load: w=12 keeps the output common mode ~0.8-1.1 V; narrower loads starved the tails at high current (f fell above 100 uA); table: 100 uA into the load node in 12 um is 8.3 uA/um, pfet_01v8_tt.csv, L 0.15, VSG 0.85 V (0.75 V at 3.3 uA/um if XMUP takes 60 uA), so the common mode is 0.95 to 1.05 V: consistent
XMP3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ diode load, same as XMP2
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ pair tail: 5 fingers of the 2 um mirror unit = 1.25x I(itail); a ratio, at XMD's 12.5 uA/um
XML ltail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ latch tail: 3 fingers = 0.75x I(itail); latch current tracks the pair so the swing stays put; a ratio, at XMD's 12.5 uA/um
XMUP outp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always-on minimum PMOS beside the diode load: keeps the low level up (swing 0.3-1.5 V) and sets the tuning curve measured with it; with en low it holds the output at vdd; set by simulation, no table basis (W 0.42 is below the tables' W 1)
XMUN outn vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always-on PMOS, same as XMUP
.ends txpll_ring_stage

.subckt txpll_ring vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n
XMD itail itail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ mirror reference: 4 fingers of 2 um; V(itail) about 0.8 V at 100 uA, tt; table: 12.5 uA/um at L 0.3, nfet_01v8_tt.csv VGS 0.83 V (0.83 ss_hot, 0.83 ff_cold), gm/ID 10.0: consistent
XMSW vbn en itail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en pass switch from itail to the tail gate line; carries no DC current; a switch, no table basis
XMSD vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: tail gate line to vss, minimum size; a switch, no table basis
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en inverter, 2:1 PMOS for equal edges; static signal, no delay row used (the inverter tables balance edges at wp = 2.2 wn)
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en inverter, minimum NMOS
* stage 1 takes stage 4 crossed (the twist); 45 degrees a stage
X1 vdd vss vbn o4n o4p o1p o1n txpll_ring_stage
X2 vdd vss vbn o1p o1n o2p o2n txpll_ring_stage
X3 vdd vss vbn o2p o2n o3p o3n txpll_ring_stage
X4 vdd vss vbn o3p o3n o4p o4n txpll_ring_stage
.ends txpll_ring
