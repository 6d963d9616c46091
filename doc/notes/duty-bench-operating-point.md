# duty: preset ring at 508 MHz from an unconverged operating point

The first duty deck ran the ring at 508 MHz at tt on the loop's preset (band 15, code 862),
where the loop bench's ring runs and its transistor run's pre-run read 600 MHz. It then
moved the band up by four steps to reach 600 MHz. A copy of the deck without the divider
ran at 378 MHz on the same preset.

Cause: the operating point did not converge ("Dynamic gmin stepping failed", "True gmin
stepping failed", "source stepping failed"). The divider's TSPC output nodes are held by
leakage alone while the ring stands at its operating point, as the loop bench found at
ff_cold (design note "Transistor run: the ff_cold pre-run far slower than at tt"). The
transient then started from a state whose DAC reference gate (gp, on a filter of 100 kHz)
sat 15 to 55 mV away from ib_dac, and the tail current held that error for microseconds.

Fix: the deck sets the six TSPC output nodes to the divider's reset state by .ic, as the
loop bench's pre-run does, and keeps div_rst low. The operating point then converges at tt
and the ring runs at 600.2 MHz on the preset. One of ten mismatch samples at ff_cold still
failed all three methods and fell into ngspice's transient operating point, so the deck
also sets gmin to 0.1 nS (a hundred times the default), with which true gmin stepping
converges in about 10 s. No band search is run in the samples: mismatch moves the ring by
up to about 12% (529 to 674 MHz at ff_cold), and the band is moved only beyond 15%.
