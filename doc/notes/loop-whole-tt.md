# The whole transistor lock at tt was not finished in this revision

`make loop` (bench/loop.py --loop --whole, design-time corner header, schematic) chose band 12
code 753 from its ring runs, took 1.85 us from the model's lock time, and started the whole
transistor deck: every analog block on transistors and the logic's RTL under d_cosim. It was
stopped after 52 minutes of one ngspice thread, unfinished, so that CI could have the
machine; eight other simulations shared the machine for most of that time.

Cause: the first landing measured 67 to 78 minutes for 1.7 us of this deck, and the repaired
DAC and the steered pump add devices. On a quiet machine the run needs about 80 to 100
minutes.

Fix: none yet. The run is to be made on a quiet machine, and its result, its minutes and
doc/plots/lock_tt.png recorded in the README.
