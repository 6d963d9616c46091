# Review table: R1 to R10

The findings of the design review of the plan (txpll design review, the table R1 to R10),
each with the test or run that shows it fixed, and where that stands in this tree. "Not built
yet" means the test does not exist; it is on signoff/pending.

| id | finding (short) | test or run that shows it | state |
|---|---|---|---|
| R1 | band search with the pump live livelocks | cocotb case two or more bands from the target: pen low in SEARCH, nearest band chosen | not built yet (band search is not in the logic yet); the PFD has its own `pen` (txpll_pfd) and the loop deck keeps pen low until the divider runs |
| R2 | wake: stale UP from a PFD live while the divider is in reset | wake bench on transistors at every corner (no slip in 20 ref cycles); cocotb check of the release order | partly: the logic releases div_rst, then pen, then freezes the gear 4 cycles (rtl/txpll_logic.sv, tests/test_logic_rtl.py checks the order in Icarus); the wake bench is not built yet |
| R3 | search-failure case inside the bands | cocotb cases beyond the top and bottom band | not built yet |
| R4 | tune bench leaves out the pump's standing current | tune deck with the pump at rest, its standing i_prop printed | built: bench/tune.sp includes txpll_pump at rest and prints iprop_standing_ua (8.5 uA at tt, schematic, tune bench); model/bench.py takes its preset from the same fixture |
| R5 | XOR pulse budget; divider buffer skews the 90 degrees | duty bench with mismatch at three corners; the dummy buffer in the schematic | schematic shows it: txpll_osc loads all four stages with identical duty buffers (stage 2 to the divider, stage 4 a dummy); the duty bench is not built yet |
| R6 | bang-bang limit cycle too large for the lock test | model bench's limit-cycle rms; lock definition tested in the model | partly: the accumulator has 3 fractional bits and first-order sigma-delta dither (rtl/, tested in Icarus); the model is not built yet |
| R7 | sign meets the logic's clock on the same edge | pd bench (sign steady 10 ns before ref's rise); flow slack with sign launched on ref's fall; delayed clock in the loop deck | partly: txpll_bbpd resyncs on ref's fall (sign settles 0.2 ns after it, block runs at three corners); the loop deck delays the logic's clock by 0.6 ns; the pd bench finds the decision's flip skew but does not print the sign's settling; the flow is not built yet |
| R8 | standby power with ungated registers | standby bench with the gated clocks stopped | not built yet |
| R9 | jitter: constant f_c, DAC mirror noise | model bench's jitter by source with f_c; .noise of the DAC mirror | partly: ip_ref is a fixed fraction of the DAC's tail current and the DAC mirror gate is filtered (txpll_dac, every unit steered so that code changes do not kick it); the jitter budget is not built yet |
| R10 | band step and code margin against a 10 C drift | tune bench's overlap; model relock from the worst kept code | partly: tune prints overlap_pct at every corner; the relock model is not built yet |
