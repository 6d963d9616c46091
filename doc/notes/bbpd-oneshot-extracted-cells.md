# Sampling one-shot passes no late-fb pulse with the kit cells as laid out

Run: the pdlate bench through `signoff sim signoff/txpll.toml pdlate`, PFD and retiming flop
with the kit cells of the retiming flop, the pump's switch drives and the logic's input
flops from their extracted layouts (Magic, by signoff's `parasitics = "c"`), at tt, ss_hot
and ff_cold; then at the four crossings of signoff/crossings.toml and in ten mismatch
samples at tt. Each tested ref/fb pair (10 to 300 ps either way) follows a pair
300 ps the other way.

Failure: at ss_hot the sampling clock ck never rose on a pair with fb late, at any skew
from 10 to 300 ps, and the sign stayed early (8 of 16 pairs missed, 4 of them 100 ps or
more from zero skew). tt read late from 60 ps and ff_cold from 10 ps. The pd, pdsweep and
loop decks had passed at ss_hot, because they took the kit's plain netlists for the cells
inside txpll_bbpd, which carry no junction areas or wire capacitance. In the loop, no
decision with fb late means the integral keeps adding the last sign it took, so the code
runs one way.

Cause: with fb late, dn lasts only the PFD's reset pulse, 150 to 170 ps at ss_hot. The
one-shot's set gate XCK was a maj3_1, whose first stage pulls its inner node down through
two 0.42 um NMOS in series onto a node with six drains. With the layout's parasitics it
did not carry ck past the feedback's threshold within that pulse. A maj3_4 there passed
no late pair either (ck stayed under 60 mV).

Fix: the set gate is an o21a_1, ck = (dn | ck) & ckr, whose 0.65 um stack passes the
pulse. The maj3's third term, which held ck while dn was high, is replaced by running the
delay chain from ck | dn (an or2_1), so ckr stays low while dn is high and no second
decision is taken during a long dn or a second dn pulse. up's arc is an o21a_1 too, with a
dummy or2_1 input, so up and dn keep equal loads and delays.

| corner      | sampling clock missed, before | after | sign reads late from, after | early from, after |
|-------------|-------------------------------|-------|-----------------------------|-------------------|
| tt          | 0                             | 0     | 10 ps                       | 20 ps             |
| ss_hot      | 8                             | 0     | 10 ps                       | 10 ps             |
| ff_cold     | 0                             | 0     | 10 ps                       | 20 ps             |
| ss_cold     | not run                       | 0     | 10 ps                       | 20 ps             |
| ff_hot_low  | not run                       | 0     | 10 ps                       | 10 ps             |
| ff_res_high | not run                       | 0     | 10 ps                       | 20 ps             |
| ss_res_low  | not run                       | 0     | 10 ps                       | 10 ps             |

"Before" is the signoff sim on add347f with the pdlate bench added (buf_2 extracted too),
"after" the signoff sims of 5202779 (schematic, nominal sample). In ten mismatch samples
at tt every pair decided and the sign read right from 10 ps late and from 10 to 40 ps
early (signoff sim of 5202779). The tested skews
are 10, 20, 40, 60, 100, 150, 200 and 300 ps at the sources, so the flip lies within the
bracket given, not at it.
