# The settling run at ss_hot stopped by a kit model check in the retiming flop

Seen: the settling run of the loop bench at ss_hot (design-time form, ss devices, 125 C,
1.71 V, the rewritten txpll_bbpd) stopped before its operating point: ngspice's BSIM4
parameter check gave "Fatal: Dsub = -0.139631 is negative" and "Fatal: Pclm = -0.186547 is
not positive" for bin 46 of sky130_fd_pr__pfet_01v8_hvt, in the second one-shot delay cell of
txpll_bbpd (XCKE, sky130_fd_sc_hd__dlygate4sd3_1), and the run ended with no figure.

Cause: the ss corner's parameter set, evaluated at 125 C, drives two of that bin's fitted
parameters out of BSIM4's allowed range. The cell's hvt PMOS falls in that bin; the bench and
the other blocks are not involved.

Fix: open. The retiming flop's delay cells must run at every corner of the loop bench; the
settling run at tt is not affected.
