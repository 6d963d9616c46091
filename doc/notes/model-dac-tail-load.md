# The DAC block run read the DAC into another load than the ring's tail

Seen: at tt (the loop bench's design-time run, band 11) the DAC block run gave 5.568 nA an
LSB and a band step of 3.836 uA, while the ring runs of the same bench, pump at rest, read
5.462 nA and 3.769 uA out of the ring's own tail current, both 1.9% lower. At code 0 the
ring took 0.19 uA more than the block run and the pump's standing current add up to.

Cause: the block run loads the tail node with a diode-connected copy of the ring's input
device, which sits at another voltage than the ring's replica-biased tail. The DAC's output
conductance turns that into a gain and an offset, about 35 LSB over the span the loop
uses, and the ring's fitted f(I) pairs each frequency with the ring's own current.

Fix: the fit takes the DAC's LSB, band step and code-0 current from the ring runs' tail
current against code at the corner's temperature, less the pump's standing current, and
keeps the block run's step response and its static figures beside them for the summary.
Where the ring runs hold no line at the DAC's band, the block run's figures serve.

Result (model against the recorded runs of that bench run, both fixes):

| run | before | after |
|---|---|---|
| ten-cycle transistor run | 28.6% | 2.1% |
| settling run, 40 cycles from the phase step | 99.7% | 97.7% |

The transistor run then reads 200, 305, 361, 383, 387, 382, 373, 365, 358 and 351 ps in the
model against 199, 310, 371, 395, 398, 392, 378, 367, 359 and 352 ps in the run. The
settling run of that bench run started its phase step with fb 9 ns early after a DAC wake
transient since removed from the cell, so its figure compares starts, not loop dynamics.
Both settle within the 100 ps band after 18 (run) and 20 (model) cycles.
