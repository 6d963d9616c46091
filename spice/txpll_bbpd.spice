* ------------------------------------------------------------------------------
* txpll_bbpd.spice: integral sign from the PFD's own decision
* ------------------------------------------------------------------------------
* up is sampled at dn's rise, so the sign follows the PFD's branch at every skew.
* dn lasts only the reset pulse whenever up leads, so the sampling clock ck is a
* one-shot that dn's rise sets and its own delayed copy clears. ck is a majority of dn,
* ck and ckr, so it holds while dn is high and cannot be set again until ckr has
* recovered, one delay after ck's fall. A second dn pulse from the PFD soon after its
* reset therefore makes no second decision.
* dh is up held high while ck is high. up and dn reach dh and ck through the same
* maj3 input (A) with one other input high, and dh cannot fall under the flop's hold
* window once ck has risen.
* Kit cells from sky130_fd_sc_hd. The kit's Liberty gives dfxtp_1 a minimum clock-high
* of 0.17 ns (tt_025C_1v80), 0.38 ns (ss_100C_1v60) and 0.07 ns (ff_n40C_1v95) at a
* 10 ps clock edge, rising with the edge: 0.57 ns at ss_100C_1v60 for ck's 137 ps
* (20-80 %) at ss_hot.

.subckt txpll_bbpd vdd vss pen ref up dn sign valid

* ---- sampling clock: one-shot set by dn's rise
* The delay cells are dlymetal6s6s_1 and clkdlybuf4s50_1, not dlygate4sd3_1: the latter's
* hvt PMOS (W 0.42, L 0.5) fails ngspice's model check at ss and 125 C, and with the check
* off it ran faster there than at tt. The first cell sits on ck, and a clkdlybuf4s50_1
* there (input PMOS W 1.0) moved the flip skew by about 7 ps.
XCK   dn ckr ck vss vss vdd vdd ck sky130_fd_sc_hd__maj3_1                $ ck = dn&ckr | dn&ck | ck&ckr: set only while ckr is high, held while dn is high
XCKD  ck vss vss vdd vdd ckh sky130_fd_sc_hd__dlymetal6s6s_1             $ high time: three cells, twice the flop's minimum at ck's edge; input as dlygate4sd3_1's, ck's load unchanged
XCKE  ckh vss vss vdd vdd ckm sky130_fd_sc_hd__clkdlybuf4s50_1           $ second delay cell
XCKF  ckm vss vss vdd vdd ckd sky130_fd_sc_hd__clkdlybuf4s50_1           $ third delay cell
XCKR  ckd vss vss vdd vdd ckr sky130_fd_sc_hd__clkinv_1                  $ clears ck after the delay and locks it out for as long again

* ---- up held while ck is high
XDH   up vdd dhk vss vss vdd vdd dh sky130_fd_sc_hd__maj3_1             $ dh = up | dhk, the same arc as dn to ck: equal up and dn loads and delays
XDK   dh ck vss vss vdd vdd dhk sky130_fd_sc_hd__and2_1                  $ hold term, set within the 90 ps reset pulse at ff_cold

* ---- decision on ck's rise
XSD   ck dh vss vss vdd vdd sd sky130_fd_sc_hd__dfxtp_1                  $ sign: up was high at dn's rise (fb late)
XVD   ck vdd pen vss vss vdd vdd vd sky130_fd_sc_hd__dfrtp_1             $ valid: set by every decision, cleared while pen is low

* ---- resync on ref's fall
XRB   ref vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_1                 $ one ref load, as a kit input
XSS   refb sd vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1              $ the decision has about 9.5 ns to settle at lock
XVS   refb vd pen vss vss vdd vdd valid sky130_fd_sc_hd__dfrtp_1         $ cleared at once with pen, so no stale valid reaches the logic

* ---- wire loads (estimates, 0.1 fF/um)
Cw_ck   ck   vss 2f   $ maj3 to two flops, the delay and the hold gate, 20 um
Cw_dh   dh   vss 1f   $ maj3 to the sign flop and hold gate, 10 um
Cw_ckh  ckh  vss 1f   $ between the delay cells, 10 um
Cw_ckm  ckm  vss 1f   $ 10 um
Cw_sd   sd   vss 1f   $ 10 um
Cw_vd   vd   vss 1f   $ 10 um
Cw_refb refb vss 2f   $ to both resync flops, 20 um
.ends txpll_bbpd
