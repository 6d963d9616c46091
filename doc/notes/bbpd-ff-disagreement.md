# Retiming flop against the PFD at ff_cold, fb 500 ps first

Run: `signoff sim signoff/txpll.toml pdsweep --corner ff_cold`, schematic, one delay cell in
the one-shot's loop, 54 points. The point was then rerun alone at ff_cold (branch F, fb's
source 500 ps before ref's) with the PFD's and the cell's inner nets saved.

Failure: at that one point sign read "late" while the PFD's first dn pulse was the wider
(disagree_ps 240, counted from a flip estimate that this point itself moved to -260 ps).
Every other point agreed, and tt and ss_hot agreed everywhere.

Cause: the PFD fired a second pair of pulses 320 ps after its reset (up 50.65 to 50.77 ns,
dn 50.67 to 50.77 ns), and the one-shot, already cleared, was set again by the second dn
and sampled the second up, which rose 14 ps before it. The pair comes from the PFD's arming
stacks. While ref is low the node between the ref PMOS and the rst PMOS is charged to vdd;
when the reset ends with ref still high the rst PMOS shares that charge into the empty p
node, which then sits at 0.7 to 0.9 V, enough at ff_cold to let z discharge through the
clocked NMOS against the weak keeper. Whether z falls far enough depends on tens of
millivolts: with the two-cell one-shot the same point read 0.74 V and no second pair in one
run, and 0.9 V and a second pair in the next.

Fix: the sampling clock is a majority of dn, ck and ckr (maj3_1). It is held while dn is
high, as before, but can be set again only after ckr has recovered, one delay after ck's
fall (0.89 ns at ff_cold, 1.24 ns at tt with the final three delay cells), and ck never
falls before dn does. A dn pulse that starts within that time makes no second decision.
up reaches its holding gate through the same maj3 arc with one input tied high, and the
hold term is an and2_1 of dh and ck. The rerun point read "early" with and without the
second pair, and the whole pdsweep of the final cell read disagree_ps 0 at tt, ss_hot and
ff_cold (schematic). The second pair itself is a fault of the PFD and must be removed
there (the ref PMOS placed next to p, the rst PMOS next to vdd), because it also puts about
100 ps of extra charge on each pump switch. With that order in a copy of the PFD the same
point, run with the cell that had failed, kept p at -0.08 V after the reset and made no
second pair.

The bench's flip estimate was also taken from sign, so the failing point moved it. pdsweep
now takes the flip from the PFD's net output alone, as the midpoint of the closest lags
within +-1 ns that the PFD reads early and late, and every point is still judged against it.
