# Model bench: the flip run took half of the bench's CPU share

Seen: the first model bench at tt (`bench/loop.py --model --corner tt`, design-time form,
schematic, two ngspice runs at a time) took 5.9 CPU minutes against its share of 6 a
corner. Its ring runs took about 1.2 and the DAC, pump and wake runs about 1.4 of it. The
flip run alone took about 3, because it was the loop bench's flip run: the whole pump
bench's deck at the preset band and code, with 12 bisection steps, the pump's charge run
and its two held runs, of which the model reads only the flip skew.

Cause: the loop bench's flip run was reused whole. The charge run (140 ns) and the two
held runs (140 ns each) give the pump bench's own rows and nothing that the model's fit
takes.

Fix: the model bench runs its own cut of the same deck (`model_flip_run` in bench/loop.py).
It keeps the deck's bisection up to the charge section with 8 steps in place of 12 (the
bracket's two ends and six halvings of 400 ps, so the flip is known within 3.1 ps), and
reads the skew at the PFD's ports from one 33.5 ns run at the bracket's middle. The
loop bench keeps its own flip run. The model's flip only places the settled phase error,
and a few ps of it move neither the relock nor the limit cycle.

Result: with the cut flip run, the same run read 4.59 CPU minutes at tt (ring runs 1.21,
DAC, pump, flip and wake runs 3.22, fit and model 0.14), and 4.41 at ss_hot.

The ring runs were trimmed in the same way, before this run. The loop bench measures the
preset band and both neighbours at two codes and two temperatures, and two stepped runs
for the code gain's and the drift's stepped readings (13 held runs and 2 stepped ones after
its band search). The relock holds its band, so the model bench measures the preset band
alone, at codes 512 and 1536 at the corner's temperature (1024 comes from the search) and
at 512, 1024 and 1536 10 C inward (5 held runs). The neighbours' band step is then the DAC
block run's, and the stepped readings are not made.
