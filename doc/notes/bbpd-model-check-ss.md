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

Fix: the three delay cells are sky130_fd_sc_hd__clkdlybuf4s50_1. Its PMOS are hvt at
W 1.0 L 0.15 and W 0.82 L 0.5, and the cell passed the check alone at tt, ss_hot and
ff_cold. A chain of three switched in 1.13, 1.49 and 0.86 ns (rise) at tt, ss_hot and
ff_cold, so the one-shot keeps its length at tt and ff_cold and gains about 0.6 ns at ss_hot.

Result: pdsweep at ss_hot with the check on ran to its end. The only messages left were
warnings (Eta0 negative in bin 48 of the kit's short NMOS, A2 above 1 in bin 44 of the
short PMOS at the PFD's keepers). It read the same 54 points as the run with the check
off, with disagree_ps 0, clock_high_ps 2028.6 and sign_settle_ps 340.
