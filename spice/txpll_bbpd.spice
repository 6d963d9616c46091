* ------------------------------------------------------------------------------
* txpll_bbpd.spice: integral sign from the PFD's own decision
* ------------------------------------------------------------------------------
* up is sampled at dn's rise, so the sign follows the PFD's branch at every skew.
* dn lasts only the reset pulse whenever up leads, so the sampling clock ck is a
* one-shot that dn's rise sets and its own delayed copy clears. dh is up held high
* while ck is high: up and dn reach dh and ck through the same a21o input (B1), and
* dh cannot fall under the flop's hold window once ck has risen.
* Kit cells from sky130_fd_sc_hd; the minimum clock-high widths quoted are the kit's
* Liberty figures for dfxtp_1 (tt_025C_1v80 0.17 ns, ss_100C_1v60 0.38 ns,
* ff_n40C_1v95 0.07 ns).

.subckt txpll_bbpd vdd vss pen ref up dn sign valid

* ---- sampling clock: one-shot set by dn's rise
XCK   ck ckr dn vss vss vdd vdd ck sky130_fd_sc_hd__a21o_1               $ ck = dn | ck & ckr, a set-reset loop: dn's 90 ps is enough to set it
XCKD  ck vss vss vdd vdd ckh sky130_fd_sc_hd__dlygate4sd3_1              $ high time: one delay cell gave 0.61 ns at tt and 0.62 at ss_hot (pdsweep), under twice 0.38 ns
XCKE  ckh vss vss vdd vdd ckd sky130_fd_sc_hd__dlygate4sd3_1             $ second delay cell: about 1.1 ns, twice the flop's minimum with margin
XCKR  ckd vss vss vdd vdd ckr sky130_fd_sc_hd__clkinv_1                  $ clears ck after the delay

* ---- up held while ck is high
XDH   dh ck up vss vss vdd vdd dh sky130_fd_sc_hd__a21o_1                $ same cell and pin as ck: equal up and dn loads and equal delays

* ---- decision on ck's rise
XSD   ck dh vss vss vdd vdd sd sky130_fd_sc_hd__dfxtp_1                  $ sign: up was high at dn's rise (fb late)
XVD   ck vdd pen vss vss vdd vdd vd sky130_fd_sc_hd__dfrtp_1             $ valid: set by every decision, cleared while pen is low

* ---- resync on ref's fall
XRB   ref vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_1                 $ one ref load, as a kit input
XSS   refb sd vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1              $ the decision has about 9.5 ns to settle at lock
XVS   refb vd pen vss vss vdd vdd valid sky130_fd_sc_hd__dfrtp_1         $ cleared at once with pen, so no stale valid reaches the logic

* ---- wire loads (estimates, 0.1 fF/um)
Cw_ck   ck   vss 2f   $ a21o to two flops and the delay, 20 um
Cw_dh   dh   vss 1f   $ a21o to the sign flop, 10 um
Cw_ckh  ckh  vss 1f   $ between the delay cells, 10 um
Cw_sd   sd   vss 1f   $ 10 um
Cw_vd   vd   vss 1f   $ 10 um
Cw_refb refb vss 2f   $ to both resync flops, 20 um
.ends txpll_bbpd
