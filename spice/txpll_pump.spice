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
* W=4 L=1 NMOS: 1 to 3 uA/um, nfet_01v8_tt.csv row L 1.0 (VGS 0.66 to 0.75 V); L=1 for
* matching of the up and dn copies. At W=4 the dn source stays 60 mV over VDSAT with v_p at
* its lowest (band 31, dn held, ff_hot_low), where W=2 left 4 mV.
XMNR  ip_ref ip_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMNDN ndn ip_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1   $ dn source, as XMNR
XMNUP nu ip_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1    $ copy into the up mirror, as XMNR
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
* C_p: MIM 19.6x19.6 um = 0.78 pF, and about 0.05 pF of XMA's gate: 1/(2 pi 21.9k 0.83p)
* = 8.8 MHz at tt. The kit's res and cap corners move R C_p by +29% and -25%, so the ends sit
* outside 8 to 10 MHz whatever C_p is chosen.
XCP vp vref sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6

* ---- gm stage
* XMPD diode, four of the tails' W=4 L=1 lvt units, takes ib (10 uA); XMOFF pulls its gate
* to vdd when en is low
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMOFF ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* en's rise kicks ib down through XCW (about 0.3 pF from wkb), so the tails come up 3 to
* 4 ns after en at tt. From ib_pump's 10 uA alone the gate took about 15 ns, and the stage's
* late start pulled itail 33 to 47 uA low 20 ns after en (tt, ss_hot).
XWIN wkb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XWIP wkb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XCW ib wkb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* tail: two sources of 32 lvt units = 80 uA each (a side), joined by XRS. At 0.63 uA/um the
* tails' VDSAT is 0.19 V at ss_hot (0.33 V at 2.5 uA/um left them in triode there with up held).
XMTA csa ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
XMTB csb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
* XRS high poly w=0.35 l=2.4 (about 3.5 kOhm): sets g_prop at 291 uA/V (tt, band 16), as
* with the narrower pair before (the wide pair with XRS at l=0.8 gave 386 uA/V)
XRS csa csb vss sky130_fd_pr__res_high_po_0p35 l=2.4
* pair W=56 L=0.5, lvt: the wide pair lowers VSG, so the sources sit 0.13 V lower and leave
* the tails their headroom; the regular pfet needs Vsg ~ 1.25 V and would leave none
XMA na vp csa vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 m=1
XMB nb vref csb vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 m=1
* NMOS loads, unit W=10 L=1: i_A and i_B each into a diode at about 0.64 V (tt, 0.61 V ss_hot),
* low enough that the pair stays saturated with v_p at its lowest
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XMNC nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XMND pm nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
* i_prop = 0.94 i_B - 0.9 i_A into itail. i_B is folded back up through XMPE and XMPO because
* itail reaches 1.2 V (band 31, ss_hot), where a pair drain on itail went into triode.
* XMPO is one unit short of XMPE: its VSD is about 0.4 V higher than the diode's, and the
* 16:16 mirror gave 13 uA standing at tt against 7.5 uA.
XMPE pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XMPO itail pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
XMNB itail ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9
* output mirror at the wake
* In standby pm floats at vdd, and XMND alone took 8 to 10 ns to bring it down across about
* 1 pF, while XMNB followed na at once and sank up to 74 uA from itail. wkb's fall now kicks
* pm to its working level through XCM, and XRG gives XMNB's gate the lag of pm's node, so the
* two halves come up together. XRG's pole (about 70 MHz) lies far above the ripple pole.
XCM pm wkb sky130_fd_pr__cap_mim_m3_1 w=14 l=14                       $ about 0.4 pF
XRG na ng vss sky130_fd_pr__res_high_po_0p35 l=2.0                    $ about 2.9 kOhm
.ends txpll_pump
