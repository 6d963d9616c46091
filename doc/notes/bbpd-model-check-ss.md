# Retiming flop's delay cells rejected by the model check at ss_hot

Run: the pdsweep bench at ss_hot (ss devices, 125 C, 1.71 V, schematic), first through
`signoff sim signoff/txpll.toml pdsweep --corner ss_hot`, whose start-up file sets
`ng_nomodcheck`, then the same run folder's deck by ngspice with that start-up file less
the `ng_nomodcheck` line, so that ngspice's BSIM4 parameter check was on.

Failure: with the check on, the operating point and both transients stopped at once:
"Fatal: Dsub = -0.0586198 is negative" and "Fatal: Pclm = -0.145303 is not positive" for
bin 45 of sky130_fd_pr__pfet_01v8_hvt in the third one-shot delay cell of txpll_bbpd
(XCKF, sky130_fd_sc_hd__dlygate4sd3_1, device X6). The run gave no figure. The cell's two
hvt PMOS at W 0.42 L 0.5 (X1 and X6) fall in that bin, so all three delay cells carry it.
Alone at each corner with the check on, dlygate4sd3_1 failed the same way at ss_hot and
passed at tt and ff_cold. With the check off, three of them in a chain switched in 0.91 ns
(rise) at ss_hot against 1.14 ns at tt and 0.83 ns at ff_cold, so the slow corner ran faster
than the typical one. Every ss_hot figure of the detector before this change rested on those
parameters (pdsweep's clock_high_ps was 1437 ps there, against 1477 ps at tt).

Cause: the ss corner's parameter set, evaluated at 125 C, drives two of that bin's fitted
parameters out of BSIM4's range. It is the same fault as the settling run's stop at ss_hot
(the note on the settling run at ss_hot and the model check).

Fix: the first delay cell is sky130_fd_sc_hd__dlymetal6s6s_1 and the other two are
sky130_fd_sc_hd__clkdlybuf4s50_1. Their PMOS are hvt at W 0.42 and 1.0 with L 0.15, and at
W 0.82 with L 0.5, and each cell passed the check alone at tt, ss_hot and ff_cold. The chain
switched in 0.91, 1.20 and 0.70 ns (rise) at tt, ss_hot and ff_cold. The first cell's input
devices are those of dlygate4sd3_1, so ck carries the same load as before.

A first cut with three clkdlybuf4s50_1 put that cell's W 1.0 input PMOS on ck and moved the
flip: the pump bench read a source skew of -22.5 ps at tt against -15.8 ps with the old
cells, and a charge of 53.5, 63.3 and 21.3 ps at tt, ss_hot and ff_cold against 36.5, 49.4
and 1.8 ps. With dlymetal6s6s_1 first the pump bench reads -15.8 ps and 36.5 ps again at tt.

Result: the pdsweep bench with the final cells read disagree_ps 0 at tt, ss_hot and ff_cold,
with clock_high_ps 1274, 1745 and 956, each above twice the flop's minimum at ck's edge.
The same ss_hot deck with the check on ran to its end with no fatal message, and read the
same 54 points as the run with it off (disagree_ps 0, clock_high_ps 1745.2, sign_settle_ps
340). The only messages left were warnings: Eta0 negative in bin 48 of the kit's short
NMOS, and A2 above 1 in bin 44 of the short PMOS at the PFD's keepers.
