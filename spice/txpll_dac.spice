* ------------------------------------------------------------------------------
* txpll_dac.spice: band and code current DAC for the ring's tail
* ------------------------------------------------------------------------------
* Switch gates of one steered bit. gi steers the unit to itail and gd to its dump, each on
* when low. Both come from one edge through matched paths, so every gate of a code step
* moves at once. The final inverters pull down about three times harder than they pull up,
* and cn is driven hard to keep gd in time with gi. The falling gate of a pair is therefore
* low before the rising one lets go: the pair crosses near 0.2 V, where both switches
* conduct, and the unit's current never charges its switch node.
.subckt txpll_dac_drive vdd vss c gi gd

* complementary edges
XIN cn c  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XIP cn c  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XTN cd vdd c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP cd vss c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate drivers
XGIN gi cd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGIP gi cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGDN gd cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGDP gd cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends txpll_dac_drive

.subckt txpll_dac vdd vss en ib band0 band1 band2 band3 band4 code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 code10 itail ip_ref

* ---- reference and its filter ----
* XMD diode W=9 L=2 (band unit W=3 is 1/3 of it; the units sit at Vsd ~ 1 V against the
* diode's 0.7 V, so CLM makes a unit 3.45 uA of ib's 8.8 uA at tt, dacop bench): strong
* inversion; at 2.0 uA per square pfet_01v8_tt.csv, L 1.0 gives gm/ID about 7.5
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=1
* XRF xhigh poly 1 MOhm, XCF MIM 63x63 um = 8.0 pF to vdd, with the units' 5 pF: pole
* about 12 kHz. At 200 kOhm (61 kHz) the bias put 75 nV/rtHz on vbn at 100 kHz, most of it
* through ib_dac, and XRF itself 2.7 nV at 1 MHz (tt). Note that the kit's xhigh poly body is
* noiseless in ngspice, so a .noise run on the kit cell does not show XRF's share.
XRF ib gp vss sky130_fd_pr__res_xhigh_po_0p35 l=135
XCF gf vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* Wake: for the one-shot pw after each edge of en, XSF lifts the filter capacitor off gp and
* XSW ties gp to the diode. The units' gates take the charge of the units starting or
* stopping and are brought back by the diode alone (about 5 pF against its 13 kOhm, under
* 40 ns a time constant), while XCF keeps the settled voltage and is joined again once gp is
* back on it. XSFD and XSWD, driven the other way and with both ends on one node, take back
* the charge that XSF and XSW put on XCF and gp, which would otherwise decay only with the
* filter's time constant.
XSF  gp pwn gf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFD gf pw  gf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW  gp pw  ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWD gp pwn gp vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
* Wake kick: as the units start, their drains fall from vdd and their channels leave the
* triode region, which pulls gp down by tens of mV. XKW, a PMOS gate area of 140 um2 on gp
* whose source and drain rise with ena, forms its channel at the same moment and puts back
* about that charge with the units' own overdrive, so it follows them over the corners.
* L 14 by simulation on the bias whose ib_dac rises with temperature: L 15.5, 14.5, 14 and
* 13.5 left the dac bench's tail -10.6, +0.2, +5.1 and +9.7 LSB at tt and -47.5, -20.2,
* -7.7 and +4.2 LSB at ss_hot 0.2 us after en (design-time copies of its wake run,
* schematic). At ss_hot the tail stays about 10 LSB low until the one-shot ends, since XSW
* ties gp to the diode, which settles 0.1 mV above gp there (a DC drop across XRF).
XIWN wkb ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWP wkb ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIKN wk  wkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIKP wk  wkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKW wk   gp  wk  vdd sky130_fd_pr__pfet_01v8 w=10 l=14 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- wake one-shot: pw high for about 0.35 us after each edge of en ----
* Each edge has its own delay: xhigh poly about 460 kOhm into 30x30 um = 1.8 pF, crossing
* the threshold of XIDR or XIDF (about a third of vdd) after about 0.35 us. XRSR and XRSF
* empty each capacitor while its edge is not running, so a standby or a run of any length
* gets its whole one-shot. The slow ramp crosses the first inverter once, so its long
* devices keep the crowbar current under a few uA. pw = (en AND NOT edr') OR (enb AND NOT edf').
XRDR en  edr vss sky130_fd_pr__res_xhigh_po_0p35 l=42
XCDR edr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRSR edr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDRN nedr edr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDRP nedr edr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRDF enb edf vss sky130_fd_pr__res_xhigh_po_0p35 l=42
XCDF edf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRSF edf en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDFN nedf edf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDFP nedf edf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* rising edge: pra = NAND(en, nedr)
XRAP1 pra en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRAP2 pra nedr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRAN1 pra en   rax vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRAN2 rax nedr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* falling edge: pfa = NAND(enb, nedf)
XFAP1 pfa enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFAP2 pfa nedf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFAN1 pfa enb  fax vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFAN2 fax nedf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pw = NAND(pra, pfa), pwn = NOT pw
XPWP1 pw pra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWP2 pw pfa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWN1 pw pra pwx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWN2 pwx pfa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIPN pwn pw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPP pwn pw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- band drives: cb = bit AND ena ----
* Band units are steered by PMOS pairs (itail or the dump) and never switched off, so a
* band change leaves gp still. Standby: the logic holds band and code at zero, ena cuts the
* dumps and the base switch. ena is en through six slow inverters (about 0.5 ns), so every
* unit starts after the one-shot has lifted XCF off gp.
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE1N ed1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE1P ed1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE2N ed2 ed1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE2P ed2 ed1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE3N ed3 ed2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE3P ed3 ed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE4N ed4 ed3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE4P ed4 ed3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE5N enab ed4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE5P enab ed4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE6N ena enab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE6P ena enab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb0PA nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb0PB nb0 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb0NA nb0 band0 xb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb0NB xb0 ena vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb0CN cb0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb0CP cb0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRb0 vdd vss cb0 gib0 gdb0 txpll_dac_drive
XIb1PA nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb1PB nb1 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb1NA nb1 band1 xb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb1NB xb1 ena vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb1CN cb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb1CP cb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRb1 vdd vss cb1 gib1 gdb1 txpll_dac_drive
XIb2PA nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb2PB nb2 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb2NA nb2 band2 xb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb2NB xb2 ena vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb2CN cb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb2CP cb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRb2 vdd vss cb2 gib2 gdb2 txpll_dac_drive
XIb3PA nb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb3PB nb3 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb3NA nb3 band3 xb3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb3NB xb3 ena vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb3CN cb3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb3CP cb3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRb3 vdd vss cb3 gib3 gdb3 txpll_dac_drive
XIb4PA nb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb4PB nb4 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb4NA nb4 band4 xb4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb4NB xb4 ena vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIb4CN cb4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIb4CP cb4 nb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRb4 vdd vss cb4 gib4 gdb4 txpll_dac_drive

* dump: a diode-connected NMOS of 4 of the ring reference's 5 fingers (txpll_ring XMD). The
* dumped current falls as the band rises while itail's grows, and at 4 fingers the two
* nodes stay within 60 mV of each other from band 4 to 15 at ss_hot (100 mV at band 0, 72 mV
* at band 16), so a unit's drain moves little when its pair swaps sides. At band 31 the
* dump carries nothing.
XMDD dump dump sd vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* XEND: ena cuts the dump in standby; W=8 L=0.15 drops under 10 mV at 130 uA (a switch)
XEND sd ena vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 m=1
* dumpk: the ip_ref copies are steered too (their gates, 3.4 um2 a unit, kicked gp as much as
* the band units did); a diode-connected NMOS as the pump's ip_ref input (txpll_pump XMNR), a copy
XMDK dumpk dumpk sk vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* XENK: ena cuts the ip_ref dump in standby (a switch, under 10 uA)
XENK sk ena vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---- base and band segments: band unit W=3 L=2 = 1/3 of XMD ----
* (a ratio to XMD; 3.45 uA at tt, 2.63 at ss_hot and 4.37 at ff_cold, dacop bench, on the
* earlier bias; ib now rises about 0.9% per 10 C)
* base: 10 units = 34.5 uA at tt, on whenever en is high. With the standing i_prop and the
* bias floor, band 0 code 0 gives clk_out 0.956 GHz at ff, 1.89 V, 125 C, where ib_dac rises
* with temperature (11 units read 1.054 GHz there; reach bench, schematic). At 9 units
* clk_out read 0.460 GHz there, about half the ring's expected rate: the ring's common mode
* is highest at band 0 when hot, where the duty buffers' pairs leave saturation.
XMB0 db gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10
* XSB0 W=6: at W=2 it dropped 0.3 V at ss, -40 C with itail at 1.05 V, most of the
* base units' headroom. It switches only with ena.
XSB0 itail enab db vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
* band0: 1 unit(s); switch W=2 L=0.15, Vds under 20 mV
XMB1 d0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XSB1 itail gib0 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB1 dump gdb0 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band1: 2 unit(s); switch W=2 L=0.15, Vds under 20 mV
XMB2 d1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XSB2 itail gib1 d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB2 dump gdb1 d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band2: 4 unit(s); switch W=2 L=0.15, Vds under 20 mV
XMB3 d2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
XSB3 itail gib2 d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB3 dump gdb2 d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band3: 8 unit(s); switch W=4 L=0.15, Vds under 20 mV
XMB4 d3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
XSB4 itail gib3 d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDB4 dump gdb3 d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* band4: 16 unit(s); switch W=4 L=0.15, Vds under 20 mV
XMB5 d4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16
XSB5 itail gib4 d4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDB5 dump gdb4 d4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* ---- ip_ref: k = 1/16 copies; ip unit W=0.42 L=8 (L=4.5 gave 1/8.8 of a band unit: the narrow
* pfet conducts more than its W/L says; L=8 gives 1/15.6 at tt, by simulation, since
* W 0.42 and L 8 lie outside the tables' W 1, L 0.15 to 1.0) ----
XMK0 kb gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSK0 ip_ref enab kb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK1 k0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK1 ip_ref gib0 k0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK1 dumpk gdb0 k0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK2 k1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XSK2 ip_ref gib1 k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK2 dumpk gdb1 k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK3 k2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XSK3 ip_ref gib2 k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK3 dumpk gdb2 k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK4 k3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XSK4 ip_ref gib3 k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK4 dumpk gdb3 k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK5 k4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSK5 ip_ref gib4 k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK5 dumpk gdb4 k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* code10 (1024 LSB = Ib) and code9 (Ib/2, L doubled)
XMK6 kc10 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK6 ip_ref gi10 kc10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK6 dumpk gd10 kc10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK7 kc9 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK7 ip_ref gi9 kc9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK7 dumpk gd9 kc9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1


* ---- code reference: Ib/16 = 234 nA through an NMOS 1:1 mirror into the code diode ----
* XMCR L=5.75 (1.5x the current of L=8.6, which gave a code span of 2.0 band steps at tt but
* only 1.5 at ss_hot and 2.4 at ff_cold: the code units run in weak inversion, the band units in
* strong, so their ratio moves with temperature; at L=6.9 the tune bench at ss_hot still read
* 28% overlap across the band carry 15 to 16, whose step reads larger in the stepped run than at
* the operating point). L=5.75 gives about 3.0, 2.3 and 3.6 band steps at tt, ss_hot and
* ff_cold (LSB about 5.6 nA at tt; about 70 ppm of the ring at ff_cold's lowest band, over the
* 60 ppm of the plan's DAC budget there, under it at the bands that reach 1.0 to 1.2 GHz);
* set by simulation with ib at 10 uA. With ib at 8.8 uA every current here is 0.9 of the
* figures given, and the dac bench reads an LSB of 5.1, 3.2 and 7.2 nA at tt, ss_hot and
* ff_cold.
XMCR cr gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* NMOS W=1 L=2: 234 nA, weak inversion, L=2 for matching. Table: no L 2 rows; at the same current
* per square (0.47 uA/um) nfet_01v8_tt.csv, L 1.0 gives gm/ID 18.3 at VGS 0.62 V, moderate
* inversion (the table reaches its weak-inversion 22 to 26 /V only below about 0.1 uA/um)
XMCN cr cr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMCM gc cr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* code diode: 64 code units, so one unit carries Ib/1024 = 3.66 nA (weak inversion; table: 0.035 uA
* per square, pfet_01v8_tt.csv, L 1.0 gives gm/ID 17 at 0.035 uA/um, near its weak-inversion
* plateau, but below the 0.1 uA/um floor under which leakage, not the channel, sets the tables'
* gm/ID; W 0.42 and L 4 lie outside the tables)
XMCD gc gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64


* ---- code bias: cascode gate vcas and the code dump ----
* vcas sits one low-threshold PMOS diode below vdd, so every code unit's VSD is the
* diode's VSG less its cascode's, two like devices that track over process, supply and
* temperature. A ground-referenced vcas (an NMOS diode) moves against the cascodes' own
* VSG, and no size of it kept both unit and cascode 100 mV over VDSAT at band 31 code 2047
* from ss, 1.71 V, -40 C to ff, 1.89 V, 125 C. The cascode drains of bits 6 to 10 sit a
* switch VSG above ground (1.06 to 1.32 V), not at itail.
* XMLS: 8 copies of XMCN on cr, 2.9 uA at tt (the code reference itself, so no new
* reference branch and the diode's current follows the code units')
XMLS vcas cr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* XMLD W=0.42 L=0.5: the cascodes' length and 20 times their current density (7.0 against
* 0.35 uA/um at tt), so gm/ID 5.3 against their 15 and VSG 0.74 against 0.51 V. A sink of
* 5 copies left the units 90 mV over VDSAT at ss -40 C and 8 balance unit and cascode there.
XMLD vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XCVC to vdd, since vcas follows it: with the diode's 64 kOhm a pole near 0.8 MHz, and a
* code edge's charge lands on 3.2 pF
XCVC vcas vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* code dump: a band unit stands in it, so it stays within 60 mV of itail at every code
* and band (at code 2047 it would otherwise carry nothing)
XMLB dumpc gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMDC dumpc dumpc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- code drives ----
* Every bit has the same drive (txpll_dac_drive) and the same gate load (a dummy gate brings
* each node to code10's), so all switch gates of a code step move together. gi and gd swing
* rail to rail, so no rail of the cell takes their charge.
* code0
XDRc0 vdd vss code0 gi0 gd0 txpll_dac_drive
XLI0 vss gi0 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD0 vss gd0 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code1
XDRc1 vdd vss code1 gi1 gd1 txpll_dac_drive
XLI1 vss gi1 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD1 vss gd1 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code2
XDRc2 vdd vss code2 gi2 gd2 txpll_dac_drive
XLI2 vss gi2 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD2 vss gd2 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code3
XDRc3 vdd vss code3 gi3 gd3 txpll_dac_drive
XLI3 vss gi3 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD3 vss gd3 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code4
XDRc4 vdd vss code4 gi4 gd4 txpll_dac_drive
XLI4 vss gi4 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD4 vss gd4 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code5
XDRc5 vdd vss code5 gi5 gd5 txpll_dac_drive
XLI5 vss gi5 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD5 vss gd5 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code6
XDRc6 vdd vss code6 gi6 gd6 txpll_dac_drive
XLI6 vss gi6 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD6 vss gd6 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code7
XDRc7 vdd vss code7 gi7 gd7 txpll_dac_drive
XLI7 vss gi7 vss vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=1 ad=1.496 as=1.496 pd=10.9 ps=10.9
XLD7 vss gd7 vss vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.15 nf=1 ad=1.375 as=1.375 pd=10.06 ps=10.06
* code8
XDRc8 vdd vss code8 gi8 gd8 txpll_dac_drive
XLI8 vss gi8 vss vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLD8 vss gd8 vss vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* code9
XDRc9 vdd vss code9 gi9 gd9 txpll_dac_drive
XLI9 vss gi9 vss vdd sky130_fd_pr__pfet_01v8 w=3.58 l=0.15 nf=1 ad=1.038 as=1.038 pd=7.74 ps=7.74
XLD9 vss gd9 vss vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 nf=1 ad=0.7482 as=0.7482 pd=5.74 ps=5.74
* code10
XDRc10 vdd vss code10 gi10 gd10 txpll_dac_drive
XLI10 vss gi10 vss vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 nf=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74

* ---- code array ----
* unit W=0.42 L=4 (the code diode's); a cascode at vcas, then the switch pair. The cascode
* is L 0.5 for its gain (at L 0.15 a seventh of every switch-node step reached the array
* drains, which then settled over 5 ns) and a low-threshold device, because a pfet_01v8 at
* L 0.5 needs a VSG near 1.0 V and left the array 0.1 V. The switches are in weak inversion
* (their bulk is at vdd). Those of bits 0 to 5 let cs sit about 80 mV above itail or the
* dump, so it follows whichever node takes the current. Those of bits 6 to 10 are L 0.5, so
* the conducting switch saturates and cs holds still: at ss_hot, band 14, where the dump
* stands 36 mV under itail, cs9 and cs10 moved by under 1 mV between the two positions,
* against 22 to 24 mV at L 0.15. XQI, a half-size switch with both ends on itail and its
* gate on gd, takes back the charge that the itail switch's gate puts there.
XMC0 cu0 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XKC0 cs0 vcas cu0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSC0 itail gi0 cs0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC0 dumpc gd0 cs0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI0 itail gd0 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1 cu1 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XKC1 cs1 vcas cu1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSC1 itail gi1 cs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC1 dumpc gd1 cs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI1 itail gd1 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 cu2 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XKC2 cs2 vcas cu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSC2 itail gi2 cs2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC2 dumpc gd2 cs2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI2 itail gd2 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 cu3 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XKC3 cs3 vcas cu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSC3 itail gi3 cs3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC3 dumpc gd3 cs3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI3 itail gd3 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 cu4 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XKC4 cs4 vcas cu4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSC4 itail gi4 cs4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC4 dumpc gd4 cs4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI4 itail gd4 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC5 cu5 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XKC5 cs5 vcas cu5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSC5 itail gi5 cs5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC5 dumpc gd5 cs5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI5 itail gd5 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC6 cu6 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XKC6 cs6 vcas cu6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC6 itail gi6 cs6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC6 dumpc gd6 cs6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI6 itail gd6 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC7 cu7 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XKC7 cs7 vcas cu7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC7 itail gi7 cs7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDC7 dumpc gd7 cs7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQI7 itail gd7 itail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC8 cu8 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256
XKC8 cs8 vcas cu8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC8 itail gi8 cs8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC8 dumpc gd8 cs8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQI8 itail gd8 itail vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC9 cu9 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=512
XKC9 cs9 vcas cu9 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSC9 itail gi9 cs9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC9 dumpc gd9 cs9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQI9 itail gd9 itail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC10 cu10 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1024
XKC10 cs10 vcas cu10 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSC10 itail gi10 cs10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC10 dumpc gd10 cs10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQI10 itail gd10 itail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends txpll_dac
