* ------------------------------------------------------------------------------
* txpll_bbpd.spice: integral sign from the PFD's own decision
* ------------------------------------------------------------------------------
* up is sampled at dn's rise, so the sign follows the PFD's branch at every skew.
* dn lasts only the reset pulse whenever up leads, so the sampling clock ck is a
* one-shot that dn's rise sets. ck = (dn | ck) & ckr is set in one o21a arc and holds
* itself. The delay chain runs from ck | dn, so ckr clears ck one delay after the set and
* stays low while dn is still high, and for one delay after both have fallen. A long dn
* pulse, or a second dn pulse soon after the PFD's reset, therefore makes no second
* decision.
* dh is up held high while ck is high. up and dn reach dh and ck through the same o21a
* arc (A1, with B1 high) and load an or2 input each, and dh cannot fall under the flop's
* hold window once ck has risen.
* Kit cells from sky130_fd_sc_hd. The kit's Liberty gives dfxtp_1 a minimum clock-high
* of 0.17 ns (tt_025C_1v80), 0.38 ns (ss_100C_1v60) and 0.07 ns (ff_n40C_1v95) at a
* 10 ps clock edge, rising with the edge: 0.57 ns at ss_100C_1v60 for ck's 137 ps
* (20-80 %) at ss_hot.

.subckt txpll_bbpd vdd vss pen ref up dn sign valid

* ---- sampling clock: one-shot set by dn's rise
* The set arc is an o21a. A maj3_1 there, with its layout's parasitics, passed no dn pulse
* of the PFD's 150 to 170 ps reset width at ss, 1.71 V, 125 C: its 0.42 um input stack is
* too slow. The delay cells are dlymetal6s6s_1 and clkdlybuf4s50_1, not dlygate4sd3_1,
* whose hvt PMOS (W 0.42, L 0.5) fails ngspice's model check at ss and 125 C.
XCK   dn ck ckr vss vss vdd vdd ck sky130_fd_sc_hd__o21a_1                $ ck = (dn | ck) & ckr: set only while ckr is high
XCQ   dn ck vss vss vdd vdd ckq sky130_fd_sc_hd__or2_1                   $ chain input ck | dn: no re-arm while dn is high
XCKD  ckq vss vss vdd vdd ckh sky130_fd_sc_hd__dlymetal6s6s_1            $ high time: three cells, twice the flop's minimum at ck's edge
XCKE  ckh vss vss vdd vdd ckm sky130_fd_sc_hd__clkdlybuf4s50_1           $ second delay cell
XCKF  ckm vss vss vdd vdd ckd sky130_fd_sc_hd__clkdlybuf4s50_1           $ third delay cell
XCKR  ckd vss vss vdd vdd ckr sky130_fd_sc_hd__clkinv_1                  $ clears ck after the delay and locks it out for as long again

* ---- up held while ck is high
XDH   up dhk vdd vss vss vdd vdd dh sky130_fd_sc_hd__o21a_1             $ dh = up | dhk, the same arc as dn to ck
XUQ   up vss vss vss vdd vdd upq sky130_fd_sc_hd__or2_1                  $ dummy: up loaded as dn is by XCQ
XDK   dh ck vss vss vdd vdd dhk sky130_fd_sc_hd__and2_1                  $ hold term, set within the 90 ps reset pulse at ff_cold

* ---- decision on ck's rise
XSD   ck dh vss vss vdd vdd sd sky130_fd_sc_hd__dfxtp_1                  $ sign: up was high at dn's rise (fb late)
XVD   ck vdd pen vss vss vdd vdd vd sky130_fd_sc_hd__dfrtp_1             $ valid: set by every decision, cleared while pen is low

* ---- resync on ref's fall
XRB   ref vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_1                 $ one ref load, as a kit input
XSS   refb sd vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1              $ the decision has about 9.5 ns to settle at lock
XVS   refb vd pen vss vss vdd vdd valid sky130_fd_sc_hd__dfrtp_1         $ cleared at once with pen, so no stale valid reaches the logic

* ---- wire loads (estimates, 0.1 fF/um)
Cw_ck   ck   vss 2f   $ o21a to two flops, the chain's or2 and the hold gate, 20 um
Cw_dh   dh   vss 1f   $ o21a to the sign flop and hold gate, 10 um
Cw_ckq  ckq  vss 1f   $ or2 to the first delay cell, 10 um
Cw_ckh  ckh  vss 1f   $ between the delay cells, 10 um
Cw_ckm  ckm  vss 1f   $ 10 um
Cw_sd   sd   vss 1f   $ 10 um
Cw_vd   vd   vss 1f   $ 10 um
Cw_refb refb vss 2f   $ to both resync flops, 20 um
.ends txpll_bbpd
