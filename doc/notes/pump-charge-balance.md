# Pump net charge at the flip point

Run: a charge deck of bias, DAC (band 16, code 1024), PFD and pump, with ref and fb through
kit buf_2 cells as in the pd bench, fb 22 ps late at the sources (about 33 ps at the PFD).
The sources stop after the second pair, and the integral of v_p - vref until v_p has
returned to vref, over the full-pulse step, gives the net charge as an equivalent skew
(charge over I_p). Schematic, kit models.

1. Switched sources into v_p (drain switches, each source's drain collapsing to its rail
   between pulses): 292 ps at tt against 33 ps of port skew. Cause: the charge stored on
   each source's drain reaches v_p at every turn-on, and the up and dn currents differ while
   both are on during the reset overlap. Fix: both sources run all the time and are steered
   between v_p and vref, which equals v_p at lock, so the drains stay still.
2. Steering with the v_p gates from a nand2 for up and an and2 for dn, and the dump gates from
   the other cell of each pair: -2 ps at tt, -28 ps ss_hot, +9 ps ff_cold at band 16, but
   +33 and -14 ps at bands 0 and 31 (tt). The pump itself took 42 ps a pulse off up at band 16
   and the error grew with I_p. Cause: a source's charge goes to v_p from the moment its dump
   switch turns off until its v_p switch turns off, and those two edges passed through one
   cell for up and through two for dn. Fix: nand2, then one inverter for the dump gate and
   two for the v_p gate on up, and nand2 then one inverter on dn, so both windows open and
   close through the same cells.
3. A pass gate instead of the extra inverter, to give each pair of gates the same depth:
   -16 ps at tt. Cause: the pass gate passed the nand2's slow edge, and the PMOS switch turned
   off early in it. Not kept.

With fix 2 the pump's own share is +6 ps at tt, +2 ps ss_hot and +12 ps ff_cold at that skew
(the rest is the port skew). The pd bench, with the retiming flop's loads on up and dn and
the skew at its flip, reads 23 ps at tt (schematic, nominal devices), where the detector's
pulses alone would give -14 ps: near the flip, with dn first, the pump adds about +37 ps.
That case is not yet understood.
