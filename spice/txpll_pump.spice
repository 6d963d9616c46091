* txpll_pump: switched-current pump into R || C_p, and a gm stage that turns v_p into i_prop.
* Ports: vdd vss en ib ip_ref up dn vref itail
*   ib      10 uA sunk by txpll_bias (its ib_pump) from the PMOS diode XMPD: fixed bias of the
*           gm stage, so gm (and with it the step per volt) does not follow the band
*   ip_ref  k x i_dac (k ~ 1/16) sourced by txpll_dac into the NMOS diode XMNR; I_p = ip_ref
*   up      high: I_p sourced into v_p, v_p rises above vref, i_prop rises (ring faster)
*   dn      high: I_p sunk from v_p, v_p falls below vref, i_prop falls
*   vref    rest point of R (an NMOS diode in txpll_bias carrying 20 uA, > I_p at every band)
*   itail   i_prop = i_B - 0.9 i_A, sourced into the ring's diode (sunk from it on a long dn)
* v_p - vref = I_p R / (1 + s R C_p): full-pulse step I_p R, ripple pole 1/(2 pi R C_p).
* The gm stage is a source-degenerated PMOS pair (A at v_p, B at vref) with an NMOS 10:9 mirror:
* at rest (v_p = vref) i_prop = 0.1 x 80 uA = 8 uA nominal (the standing i_prop, less the
* outputs' channel-length modulation), and i_prop moves by about 1.9 (v_p - vref)/(R_S + 2/gm):
* v_p above vref raises it.
* Since I_p follows the DAC's tail current, the step i_prop is a near-fixed share of the tail.
* en low: the up/dn gates are forced off; XMOFF lifts the gm bias gate to vdd (ib is cut in the
* bias, ip_ref in the DAC), so no branch conducts.
.subckt txpll_pump vdd vss en ib ip_ref up dn vref itail

* ---- switch drives from kit cells: upb = NAND(up, en) (low = on), dnon = AND(dn, en) ----
XGU up en vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1
XGD dn en vss vss vdd vdd dnon sky130_fd_sc_hd__and2_1

* ---- pump current sources, all 1:1 from ip_ref (2 to 11 uA over bands and corners) ----
* XMNR diode W=2 L=1: 2 to 11 uA, Vgs ~ 0.6 V; L=1 for matching of the up and dn copies
* (table: 1 to 5.5 uA/um, nfet_01v8_tt.csv, L 1.0: VGS 0.66 to 0.81 V, gm/ID 15.8 to 8.7;
* 0.63 to 0.80 V over the ss_hot and ff_cold tables: Vgs is 0.63 V or more, not ~0.6 V)
XMNR ip_ref ip_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* dn: copy of XMNR sinking I_p from v_p through XSDN (W=1 L=0.15, < 10 mV at 11 uA; a switch, no
* table basis)
XMNDN ndn ip_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XSDN vp dnon ndn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* up: copy of XMNR into the PMOS diode XMPU (W=4 L=1), mirrored by XMPUP into v_p through XSUP
* (0.5 to 2.75 uA/um: pfet_01v8_tt.csv, L 1.0, VSG 1.04 to 1.22 V, gm/ID 13 to 6.8; W and L a
* matching choice; XSUP a switch, no table basis)
XMNUP nu ip_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMPU nu nu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMPUP nup nu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSUP vp upb nup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* ---- loop resistor and ripple capacitor ----
* R: xhigh poly w=0.35 l=3, 21.9 kOhm measured at tt: step I_p R = 0.05 to 0.24 V over the bands
XRP vp vref vss sky130_fd_pr__res_xhigh_po_0p35 l=3
* C_p: MIM 20x20 um = 0.80 pF (2.01 fF/um2 measured): 1/(2 pi 21.9k 0.80p) = 9.0 MHz
XCP vp vref sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- gm stage ----
* XMPD diode W=4 L=1 lvt (matches the lvt tail) takes ib (10 uA); XMOFF pulls its gate to vdd
* when en is low. The tables hold no lvt device: XMPD, the tails and the pair have no table row;
* XMOFF is a switch
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMOFF ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* tail: two sources of 8 lvt units = 80 uA each (a side), joined by XRS: the degeneration keeps
* the pair linear over +-0.21 V of v_p - vref (a single 80 uA tail compressed the step at the
* top band to +20%); tail counts are ratios, no table basis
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
* with ~1.25 V. The lvt pair itself has no table row
XMA na vp csa vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1
XMB itail vref csb vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1
* NMOS mirror 10:9 (unit W=1 L=1): i_prop = i_B - 0.9 i_A, into itail (a ratio; at rest 8 uA a unit,
* 8 uA/um: nfet_01v8_tt.csv, L 1.0, gm/ID 7.3, VGS 0.85 V)
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
XMNB itail na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9
.ends txpll_pump
