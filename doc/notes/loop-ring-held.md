# The ring's drift read from stepped settings, and an odd count of clk_out periods

Seen: the drift per 10 C at a fixed band and code read 6.4% at tt from the loop bench's
stepped ring runs, where the same band and code held from its own operating point read
5.35% (the design review, F3). In a stepped run the code reached 1024 by a 512 LSB step and
was read 2 ns after the edge, while the DAC still settled (9.5 to 17.2 ns, the dac bench).

Cause: a stepped setting reads whatever the DAC has reached by then, and that differs with
temperature, so the error does not cancel in the drift. A second, smaller error sat in the
ring point itself. The XOR's pulses from the ring's two edges alternate by about 1% (920 and
932 ps at tt, band 9 code 1024, held), and a window with an odd number of clk_out periods
reads one of them once more.

Fix: every ring point the fit uses is now a held setting, its own transient from its own
operating point (22 ns, read from 12 to 21.9 ns). The preset band is found by held runs at
mid code (bands 6 and 14, then the band that their frequencies place the target in, until
it has been measured), and the preset band and its two neighbours are held at codes 512 and
1536 at the corner's temperature and 10 C inward, with the preset band at mid code at both
for the drift row. One stepped run a temperature (the preset band at 512, 1024 and 1536)
stays, for the stepped drift and the stepped code gain beside the held ones. A ring point
now takes an even number of clk_out periods.

Loop bench, schematic, per 10 C inward, held against stepped (tt and ff_cold from signoff sim
of e806431, ss_hot from a design-time run of the same ring runs):

| corner | band | held drift | stepped drift | held drift in LSB | ring fit error |
|---|---|---|---|---|---|
| tt | 12 | 5.20% | 5.36% | +886 | 0.045% |
| ss_hot | 6 | 4.00% | 4.41% | -762 | 0.072% |
| ff_cold | 14 | 6.29% | 6.14% | +1,042 | 0.042% |

The ring fit error of the stepped fit it replaced was 0.284% at tt. The drift itself is a
design fault of the bias and DAC, still open (model-drift-10c).
