* ------------------------------------------------------------------------------
* txpll_ring.spice: four-stage latch-load ring, replica-biased tail
* ------------------------------------------------------------------------------
* Delay cell after "A dual-band CMOS voltage-controlled oscillator of an arithmetic
* functionality with a 50% duty cycle buffer", section II, fig. 2, eq. 1-4.
* Junction areas: ad = as = W x 0.29 um (all fingers), pd = ps = nf x 2 (W/nf + 0.29 um).
* Headroom at ss, 1.71 V, -40 C, band 31 code 2047 sets the device types: a standard pfet
* load (L 0.15) alone needs 0.94 to 0.99 V of VSG there (pfet_01v8_ss_cold.csv), so the loads
* are pfet_01v8_lvt and the pair and latch nfet_01v8_lvt.

.subckt txpll_ring_stage vdd vss vbn inp inn outp outn hold

* input pair and latch
XM1  outn inp  tail  vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.3 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ 3 I(itail) a pair: 4.3 uA/um at 120 uA, nfet_01v8_lvt_tt.csv, L 0.3, gm/ID 15.4; VGS 0.72 V at ss_cold, band 31; twice the least L for flicker
XM2  outp inn  tail  vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.3 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06 $ as XM1
XMN2 outn outp ltail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ weak latch on 0.5 I(itail): a latch of 1.0 and 1.5 I(itail) made the ring 15 to 30% slower and widened its hot-to-cold spread; W 12: at W 6 its VGS left XML 94 mV over VDSAT at ss, 1.71 V, -40 C, band 31, and at ff, 1.89 V, -40 C band 31 gave no clk_out by 150 ns; W 12 reads 103 mV (XMT the least) and 2.365 GHz there (reach bench, schematic)
XMN3 outp outn ltail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ as XMN2

* loads
XMP2 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.42 nf=14 ad=24.36 as=24.36 pd=176.1 ps=176.1  $ 1.75 I(itail) each at balance: 3.0 uA/um at ss_cold band 31, pfet_01v8_lvt_ss_cold.csv, L 0.35, VSG 0.68 V; L 0.42 over the least 0.35, since L 0.5 put the tails under 100 mV of margin there
XMP3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.42 nf=14 ad=24.36 as=24.36 pd=176.1 ps=176.1  $ as XMP2
XMUP outp hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ always on, holds the low level up; standby pull-up; gate on vss, in stage 1 on the start kick
XMUN outn vss  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMUP

* tails
XMT  tail  vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=12 ad=19.14 as=19.14 pd=139 ps=139  $ 12 units of 5.5 um against XMD's 4: 3 I(itail)
XML  ltail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16    $ 2 units: 0.5 I(itail)
.ends txpll_ring_stage

.subckt txpll_ring vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n

* tail reference
* The reference's drain rd is held by XMC at the replica's pair-tail voltage rt, so the
* tails copy I(itail) at their own drain voltage. The gate sits on itail, so the input
* stays a diode to the DAC and the pump.
XMD  rd    itail vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.5 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32 $ 4 units of 5.5 um: 7.2 uA/um at 159 uA, nfet_01v8_lvt_ss_cold.csv, L 0.5, gm/ID 11, VGS 0.74 V (itail); 4.5 um units left the tails 96 mV over VDSAT there; L 0.5 keeps vbn's gate load under 1 pF for the start
XMC  itail rc    rd  vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06     $ follower at the pair's current density (I(itail) in 28 um against 1.5 I(itail) in 42 um), so rd = rc - VGS(pair) = rt

* replica stage
* Half of one stage at its balance point (inputs on outputs), biased from vbn like the
* ring's, so it draws 1.75 I(itail) where a stage draws 3.5.
XRM1  rc rc rt  vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.3 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06      $ half of XM1
XRM2  rc rc rt  vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.3 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06      $ half of XM2
XRMN2 rc rc rlt vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ half of XMN2
XRMN3 rc rc rlt vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ half of XMN3
XRMP2 rc rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.42 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06   $ half of XMP2
XRMP3 rc rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.42 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06   $ half of XMP3
XRMUP rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ copy of XMUP
XRMUN rc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ copy of XMUN
XRMT  rt  vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=33 l=0.5 nf=6 ad=9.57 as=9.57 pd=69.48 ps=69.48   $ half of XMT
XRML  rlt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58    $ half of XML

* enable
* With en low vbn is grounded and the always-on PMOS hold every output at vdd; the
* replica's rc then rises, so XMC is fully on and itail is a diode at wake.
XMSW vbn en  itail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pass gate, gates only; low threshold, since itail sits near 0.6 to 0.8 V, where both halves of a standard pass gate are barely on
XMSP vbn enb itail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ its PMOS half, the type's least L
XMSD vbn enb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down
XMIP enb en  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMIN enb en  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* start kick
* From standby all eight outputs sit exactly at vdd, and only the loads' small differences
* would break the balance. en's rise lifts the gate of o1p's pull-up for about 2 ns, so o1p
* starts below o1n. No output carries an extra load: the taps and the duty buffers keep
* their symmetry, and no standby current flows.
XCK kick en  sky130_fd_pr__cap_mim_m3_1 w=4 l=4                       $ about 35 fF
XRK kick vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8                  $ about 58 kOhm, RC about 2 ns

* ring, twisted at stage 1
X1 vdd vss vbn o4n o4p o1p o1n kick txpll_ring_stage
X2 vdd vss vbn o1p o1n o2p o2n vss txpll_ring_stage
X3 vdd vss vbn o2p o2n o3p o3n vss txpll_ring_stage
X4 vdd vss vbn o3p o3n o4p o4n vss txpll_ring_stage
.ends txpll_ring
