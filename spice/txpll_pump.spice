* ------------------------------------------------------------------------------
* txpll_pump.spice: balanced charge pump and proportional gm stage
* ------------------------------------------------------------------------------
* Both sources run all the time and are steered between v_p and vref. At lock v_p sits at
* vref (R carries no DC current), so the sources' drains never move and no stored charge
* reaches v_p. The up and dn dumps cancel in vref.
* The pump's window opens when the dump switch turns off and closes when the v_p switch
* turns off. Both turn off early in their edges, so the v_p switch turns on inside a short
* gap and the gap's charge still reaches v_p. up's window opens one inverter later than dn's
* and also closes one inverter later, so up and dn see the same delay from the PFD.
.subckt txpll_pump vdd vss en ib ip_ref up dn vref itail

* ---- switch drives
XGU  up en vss vss vdd vdd upx sky130_fd_sc_hd__nand2_1       $ up and en
XIU1 upx vss vss vdd vdd upd sky130_fd_sc_hd__inv_1           $ up dump gate: window opens on its rise
XIU2 upd vss vss vdd vdd upb sky130_fd_sc_hd__inv_1           $ up v_p gate: window closes on its rise
XGD  dn en vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_1       $ dn dump gate: window opens on its fall
XID1 dnb vss vss vdd vdd dnon sky130_fd_sc_hd__inv_1          $ dn v_p gate: window closes on its fall

* ---- current sources, 1:1 from ip_ref (4 to 12 uA over the bands)
* W=2 L=1 NMOS: 1 to 5.5 uA/um, nfet_01v8_tt.csv row L 1.0 (VGS 0.66 to 0.81 V); L=1 for
* matching of the up and dn copies
XMNR  ip_ref ip_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMNDN ndn ip_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ dn source, as XMNR
XMNUP nu ip_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1    $ copy into the up mirror, as XMNR
* W=4 L=1 PMOS: 0.5 to 3 uA/um, pfet_01v8_tt.csv row L 1.0 (VSG 1.04 to 1.22 V)
XMPU  nu nu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMPUP nup nu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1       $ up source, as XMPU

* ---- steering switches
* PMOS W=1: nup 0.35 V above v_p at 8 uA, XMPUP stays saturated; NMOS W=0.5: ndn 40 mV below
XSUP vp   upb nup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSUD vref upd nup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1      $ as XSUP
XSDN vp   dnon ndn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XSDD vref dnb ndn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1   $ as XSDN

* ---- loop resistor and ripple capacitor
* R: xhigh poly w=0.35 l=3, 21.9 kOhm measured at tt: step I_p R = 0.05 to 0.24 V over the bands
XRP vp vref vss sky130_fd_pr__res_xhigh_po_0p35 l=3
* C_p: MIM 20x20 um = 0.80 pF (2.01 fF/um2 measured): 1/(2 pi 21.9k 0.80p) = 9.0 MHz
XCP vp vref sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- gm stage
* XMPD diode W=4 L=1 lvt, as the tail units, takes ib (10 uA); XMOFF pulls its gate to vdd
* when en is low
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMOFF ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* tail: two sources of 8 lvt units = 80 uA each (a side), joined by XRS: the degeneration keeps
* the pair linear over +-0.21 V of v_p - vref (a single 80 uA tail compressed the step at the
* top band to +20%)
XMTA csa ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMTB csb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
* XRS high poly w=0.35 l=0.8 (about 1.2 kOhm; 2.95 kOhm at l=2 measured, tt): l=2.3 and 1.5 gave
* +-27% and +-30% of tail current at band 0 against the +-35% wanted; 0.8 gives +30/-30% (band 0)
* and +36/-37% (band 31)
XRS csa csb vss sky130_fd_pr__res_high_po_0p35 l=0.8
* pair W=14 L=0.5, lvt: the regular pfet needs Vsg ~ 1.25 V at these currents and would leave
* no headroom for the tail above gates at vref (0.68 V); gm and XRS set so that the held up/dn
* step is about +-25% of f_ring with f ~ I^0.7 (tuned in the pump bench at tt). Table check of the
* regular pfet: 80 uA / 14 um = 5.7 uA/um at L 0.5, pfet_01v8_tt.csv VSG 1.20 V (1.09 ss_hot,
* 1.27 ff_cold) with the bulk at the source; here the bulk is at vdd, which raises it: consistent
* with ~1.25 V
XMA na vp csa vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1
XMB itail vref csb vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1
* NMOS mirror 10:9 (unit W=1 L=1): i_prop = i_B - 0.9 i_A, into itail (a ratio; at rest 8 uA a unit,
* 8 uA/um: nfet_01v8_tt.csv, L 1.0, gm/ID 7.3, VGS 0.85 V)
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
XMNB itail na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9
.ends txpll_pump
