.. ---------------------------------------------------------------------------
.. design_review.rst: the design review's cases and their state
.. ---------------------------------------------------------------------------

Design review
=============

1. Cases
--------

The table below holds every case found in the reviews of the plan (R1 to R10), of the first
landing (D1 to D7), of its revision (V1 to V5), of the D7 change (W1 to W3) and of the lock
landing (E1 to E6, A1 to A3, H1, F1 to F5), of the logic landing (G1 to G4, G7, G9 to G15
so far), the four
cases of the project's own second reading of the plan (P1 to P4, in section 2), and the
project's later finds (P5, P6). Severity is
"blocking" where the case stops lock or a binding row, "major" where it costs a row's
margin, and "minor" otherwise. The state names the run or test that shows it and what it
gave; "open" means that run or test does not show it fixed yet, and such a case stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 20 15

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - R1
     - Band search with the pump live pulls a wrong band to the target: livelock.
     - blocking
     - pen low (PFD in reset, pump at rest) through SEARCH; nearest band wins.
     - cocotb case two bands from the target (logic bench).
     - fixed: the logic bench's cold starts at N = 10, 11 and 12 on each corner's band table find the nearest band with pen low through SEARCH (section 6).
   * - R2
     - Wake with the PFD live while the divider is in reset latches a stale up.
     - blocking
     - div_rst released on a ref edge, pen on ref's fall after the next; 4 frozen cycles.
     - Icarus cases tb_start, tb_standby; wake bench on transistors at every corner; the logic bench's wake-order case.
     - fixed: slips 0 at three ring phases at tt, ss_hot and ff_cold (wake bench, CI run of a533ca4; section 6).
   * - R3
     - The search-failure case (N = 13) lies inside the bands.
     - major
     - Failure targets beyond the fitted band table by 5% at both ends.
     - cocotb cases above the top and below the bottom band.
     - fixed: search_fail 6.0% above and 5.7% below each corner's table, margin asserted first (logic bench; section 6).
   * - R4
     - The tune bench leaves out the pump's standing current.
     - major
     - Tune and the loop bench's ring runs include the pump at rest.
     - tune bench prints iprop_standing_ua.
     - fixed: bench/tune.sp and the loop bench's ring runs use the tune fixture.
   * - R5
     - XOR pulses: buffer offsets and the divider's tap skew the 90 degrees.
     - major
     - H2 budget; identical dummy buffer on stage 4.
     - duty bench, ten mismatch samples at three corners.
     - fixed on the schematic: duty bench, 45.55 to 54.90% over ten samples at each corner (`signoff sim` of 2db3f86); the extracted bench waits for the layout.
   * - R6
     - Bang-bang limit cycle of +-4 LSB makes the lock test read 0.
     - major
     - 3 fractional bits and first-order sigma-delta; lock thresholds from the model.
     - model's limit-cycle rms; Icarus cases tb_sdm, tb_gear.
     - fixed: the model bench's noiseless limit cycle is 0.57, 0.32 and 0.65 ps rms, the dithered code spanning 2, 1 and 2 LSB at tt, ss_hot and ff_cold (signoff sim of 8ad0a84).
   * - R7
     - The sign meets the logic's clock on the same edge.
     - major
     - Resync on ref's fall inside txpll_bbpd; flow constraint on ref's fall.
     - pd and pdsweep benches; the loop deck's delayed logic clock; flow slack.
     - partly: resync built; the flow is later work.
   * - R8
     - Standby power with ungated registers exceeds 100 uW.
     - major
     - Clock gates on every register; bias keeps only its core and the DAC reference.
     - standby bench.
     - fixed: 78.07 uW at tt, logic 9.31 uW behind three clock gates (standby bench, CI run of a533ca4; section 6).
   * - R9
     - Jitter: f_c falls with the tail current; the DAC mirror multiplies its noise.
     - major
     - I_p a fixed share of the tail current; DAC mirror gate filtered below 100 kHz.
     - jitter budget by source in the model bench.
     - partly: ip_ref and the filter are built; the budget is later work.
   * - R10
     - Bands and code margin too small for a 10 C drift.
     - major
     - Band step <= 6%, nearest band by a 256-cycle count, code >= 2.5% from the rails.
     - tune bench's overlap; model relock from the worst kept code.
     - fixed: overlap met (tune bench); relock 2.06 us at every corner from TRACK_MARGIN_LSB (model bench, signoff sim of 8ad0a84).
   * - D1
     - The DAC's nA code units rise in 10 to 30 ns; a 1023/1024 toggle reads 350 LSB low.
     - blocking
     - Units that keep their nodes still when steered.
     - dac bench (settle_ns, toggle_error_lsb, glitch_lsb_ns, history_error_lsb).
     - see section 3.
   * - D2
     - A 64 LSB gear on every entry to tracking relocks too slowly.
     - major
     - Gear start and lock window from the model.
     - tests/test_model.py; the model's settling study (doc/notes/model-gear.md).
     - see section 3.
   * - D3
     - en kicks the DAC's filtered gates at wake; the ring runs 30% fast for microseconds.
     - blocking
     - Gates back within 30 LSB by 0.5 us of wake.
     - dac bench wake_error_lsb at three corners.
     - see section 3.
   * - D4
     - The whole transistor loop takes 67 to 78 minutes a corner.
     - blocking
     - The specification's two runs in CI; the whole lock at tt by ``make loop``.
     - loop bench at three corners; ``make loop`` recorded in the README.
     - see section 3.
   * - D5
     - The ring's tail is a plain mirror with a slow mode below 60 to 80 uA.
     - major
     - Replica-biased tail with a start-up check.
     - tune bench start_ns at three corners.
     - see section 3.
   * - D6
     - Reference spur -34 dBc from the pump's own charge a cycle.
     - blocking
     - Pump balanced to a net charge under I_p x 100 ps at the flip point.
     - pump bench charge_skew_ps at three corners (the pd bench before the lock review); spur from the settling run.
     - see section 3.
   * - D7
     - The retiming flop and the PFD disagree beyond half a period; the paths fight.
     - blocking
     - The sign from the PFD's own decision (up sampled at dn's rise).
     - pdsweep bench disagree_ps; the settling run with fb 15 ns late locks.
     - see section 3.
   * - V1
     - The ten-cycle transistor run cannot start in lock through WAKE.
     - blocking
     - A bench wrapper deposits the settling run's logic state; divider and v_p by .ic.
     - the transistor run's log (tracking at the floor gear, no en or div_rst edge).
     - see section 3.
   * - V2
     - Ten cycles from 200 ps late are a transient: static error and spur read there are not.
     - major
     - Static error and spur from the settling run; count, sign and power from the transistor run.
     - both traces at every corner; tests/test_model.py (30% ring gain error reads above 20).
     - see section 3.
   * - V3
     - The ring fit over every band at two temperatures takes about two hours a corner.
     - major
     - CI fits the preset band and its neighbours at three codes; the full table is a make target.
     - loop bench prints its minutes.
     - see section 3.
   * - V4
     - A ratio write in standby enters SEARCH with en low and fails.
     - major
     - Write in STANDBY marks band and code stale; WAKE enters SEARCH.
     - cocotb case (logic bench).
     - fixed: the logic bench's ratio write in standby keeps en low and search_fail clear, searches after the wake and locks at the new N (section 6).
   * - V5
     - The extracted ring runs at 0.45 to 0.8 of its schematic speed.
     - major
     - Floorplan loads in the schematic before drawing; extracted within 10% of it.
     - range rows and power on the extracted oscillator.
     - open: later work (the layout).
   * - W1
     - A kit flop clocked by dn's 90 ps pulse keeps a stale sign.
     - blocking
     - One-shot sampling clock, high for twice the flop's minimum; matched data path.
     - pdsweep bench (clock_high_ps, each point from the opposite sign).
     - see section 3.
   * - W2
     - A sign kept through SEARCH or standby (or unknown after power-up) is integrated.
     - major
     - valid bit set by each decision, cleared while pen is low; accumulator moves on valid only.
     - Icarus case tb_valid; the logic bench's cases leaving SEARCH and STANDBY.
     - fixed: no code step before a valid sign with the sign held wrong and fb 9.5 ns late (logic bench; section 6).
   * - W3
     - The block diagram and the static error split still named the old sampler.
     - minor
     - Diagram fed by up and dn; split names the PFD's ref-to-up against fb-to-dn delay.
     - the README's block diagram read against spice/txpll_bbpd.spice.
     - fixed: README block diagram.
   * - P1
     - Tracking uses up the rail margin that a wake relies on.
     - major
     - Tracking steps a band before the code comes within a 10 C drift of a rail.
     - relock from the worst tracked code (model bench).
     - open: later work (the logic); section 2.
   * - P2
     - A ratio change while locked leaves lock high with a large static error.
     - major
     - A ratio write clears lock and enters SEARCH.
     - cocotb case (logic bench).
     - open: later work (the logic); section 2.
   * - P3
     - Switching the DAC on at wake disturbs the filtered mirror gate.
     - blocking
     - As D3.
     - dac bench wake_error_lsb.
     - as D3.
   * - P4
     - The PFD can be enabled just as the first fb edge arrives.
     - major
     - pen rises on ref's fall after the divider's release.
     - Icarus case tb_start; wake bench with several ring phases (later work).
     - partly: fixed in the logic; the wake bench is later work.
   * - E1
     - The ss_hot transistor run starts 0.22% off its own lock frequency and never comes within 100 ps, yet reads locked.
     - blocking
     - Deposit corrected by the pre-run's own frequency error over the code gain; lock needs the last five phase errors within 100 ps.
     - loop bench's transistor run at every corner (ten phase errors and the correction printed); pytest case of a 0.2% ring left uncorrected.
     - fixed; section 4.
   * - E2
     - The model enters tracking at 64 LSB, the logic at 16 LSB.
     - major
     - The model reads G_TOP, the floor gear and ACC_MAX from rtl/txpll_integ.sv.
     - pytest: the constants read from the RTL, a changed or incomplete copy.
     - fixed; section 4.
   * - E3
     - At ss_hot the dumped band units sit in triode, and a band carry moves the tail for microseconds.
     - major
     - Band dump diode at four fifths of XMD, so the dump stands within 60 mV of itail; the ring's tail gate through a low-threshold pass gate.
     - dac bench: band carry 15 to 16 and back (project row), every unit's headroom printed.
     - fixed at the three corners; open at the ss_cold crossing; section 5.
   * - E4
     - At ss_hot the pump's gm tails sit below VDSAT.
     - major
     - vref lowered, tails and pair widened, i_B folded into itail through a PMOS mirror.
     - the pump bench prints the tails', pair's and itail drivers' margins at every corner, up and dn held.
     - fixed at ss_hot; open at the ss_cold crossing; section 5.
   * - E5
     - The one-shot's delay cells run at ss_hot on models that ngspice's check rejects.
     - major
     - Delay built from kit cells whose models pass the check.
     - pdsweep at ss_hot with the check on.
     - fixed; section 4.
   * - E6
     - At a fixed band and code the ring moves 5 to 6% per 10 C, against 1.2%.
     - blocking
     - ib_dac from a VGS-over-R reference less an hvt copy of the core, falling about 1.8% per 10 C.
     - loop bench's drift row at held settings (project row ring_drift).
     - fixed; section 5.
   * - A1
     - The detector benches load itail and ib_buf with stand-ins for built blocks.
     - major
     - The ring's own input network and the four duty buffers' inputs as loads.
     - pd, pump and pdsweep rerun at every corner.
     - fixed; section 4.
   * - A2
     - With its configuration missing, make check runs no sign-off and passes.
     - major
     - The configuration is named in the Makefile, and a missing one fails.
     - tests/test_make.py.
     - fixed.
   * - A3
     - CI is CPU-bound: 414 CPU minutes, about 210 wall minutes on 2 cores.
     - blocking
     - Every bench prints its CPU minutes, and each keeps to its share.
     - make check's CPU table (README, section 5).
     - fixed for the benches built; section 4.
   * - H1
     - The DAC's toggle and glitch at the locking band are far worse than at band 10.
     - major
     - Toggle and glitch at the locking bands as well as band 10; PMOS switch pairs on one drive whose edges cross low, so one side is always on.
     - dac bench at bands 6, 10, 12, 14, 15 and 19 on the ring's own input.
     - open: toggle met at tt and ff_cold, missed at ss_hot; glitch and settle missed (fourth attempt); section 5.
   * - F1
     - The 240 CPU-minute shares cannot be reached by the listed cuts.
     - major
     - Shares built from each deck's measured cost, the difference a pending line.
     - make check's printed CPU total against the plan's shares.
     - fixed for the benches built; section 4.
   * - F2
     - A reduced wake bench cannot see the ring running fast after en.
     - major
     - The settling run counts fb edges in every cycle from pen to 20 cycles after it.
     - loop bench's settle_fb_count row at every corner.
     - fixed: the settling run counts one fb edge in each of the 20 cycles at every corner with the divider released on ref's fall (CI run of a533ca4; section 6).
   * - F3
     - The drift read from stepped ring runs is 1% off the held reading.
     - major
     - The drift and the fit's ring runs at held settings.
     - loop bench's held and stepped drift figures.
     - fixed; section 4.
   * - F4
     - Tracking's band step one drift from a rail leaves the worst relock railing.
     - major
     - The band steps at 1.5 drifts from a rail (the logic, later work).
     - model relock at every corner; cocotb case.
     - fixed: relock from TRACK_MARGIN_LSB 2.06 us at every corner (model bench); the logic bench's band-step cases hold lock through the step (section 6).
   * - F5
     - Nothing bounds the core's ring against the settling run's fitted oscillator.
     - major
     - A project row: within 0.3% at every corner.
     - loop bench's ring_error row.
     - fixed; section 5.
   * - G1
     - At ss, 1.71 V, -40 C the ring at band 31 code 2047 gave clk_out 0.843 GHz: load VSG, pair VGS and tail VDSAT exceeded the supply and the tails fell into triode.
     - blocking
     - Low-threshold pair, latch and loads (nfet_01v8_lvt, pfet_01v8_lvt) at twice the least length, tails at L 0.5; itail falls from 1.55 to 0.72 V there.
     - reach bench at -40 and 125 C on every corner's process and supply (range_high_temp, reach_headroom).
     - fixed: section 7.
   * - G2
     - At ff, 1.89 V, 125 C band 0 code 0 gave clk_out 1.005 GHz.
     - blocking
     - Base current set for fast-hot (10 base units), with ib_dac's new slope.
     - reach bench (range_low_temp).
     - fixed: 0.956 GHz; section 7.
   * - G3
     - The proportional step was 0.48, 0.35 and 0.48 of f_ring (f_c 2.8 to 3.9 MHz), set by an xhigh poly resistor against a device's gm; and the lock flag could rise only at the ends of fixed 32-cycle windows, so the relock moved in 0.64 us steps.
     - blocking
     - i_prop = I_p·R/R_S with R_S of the same poly as R. Before the flag the lock count starts again at a failing cycle, so lock rises on the 32nd passing cycle in a row.
     - model bench (loop_bandwidth, relock); Icarus case tb_restart; the logic bench's lock_count_restart_tt; the whole logic's lock edge against the model's flag on relock traces (tests/test_model.py).
     - open: the restarting count is built; the resistor ratio met f_c at every corner in the model bench but its resistor strings failed the loop bench's operating point at ss_hot in CI, and it is not in this tree (section 8; pending: loop_bandwidth, loop-alpha).
   * - G4
     - The duty bench's samples ran at the preset band and code, which mismatch moved to clk_out 1.05 to 1.36 GHz, while the pulse rows name the 1.2 GHz setting.
     - major
     - Each sample is moved to a 600 MHz ring by band and code from its measured frequency and the ring's gain, read again until within 0.3%, then measured over 30 periods.
     - duty bench (duty_fout_error, every sample's clk_out frequency).
     - fixed: clk_out within 0.28, 0.30 and 0.25% of 1.2 GHz over the ten samples at tt, ss_hot and ff_cold (signoff sim of e0dcd9e, schematic); the pulse rows stay open (section 8).
   * - G7
     - CI ran over its CPU aim; the wake bench was the whole transistor deck woken by the logic, about 48 CPU minutes a corner on the low-threshold ring.
     - major
     - The reduced deck: oscillator core, divider, PFD, retiming flop, pump, bias and DAC from standby, the logic's outputs from kit buffers in the RTL's order, three ring phases, five counted cycles, the preset from a table checked on the ring's frequency before pen.
     - wake bench (wake_slips); the settling run's count over 20 cycles (settle_fb_count).
     - open: slips 0 at every corner at 8.7 to 10.5 CPU minutes a corner (signoff sim of 591fb4f, doc/notes/wake-reduced-deck.md), over the share of 8 for three corners; pending: wake-cpu-share, ci-cpu.
   * - G9
     - A lock count that restarts at every failing cycle never ends a failing window, so lock could fall only through LOST and the band step's hold would never count down.
     - major
     - The count restarts only while lock is low; from its rise, windows of 32 cycles run on from it, lock falls at a failing one and the hold counts them.
     - Icarus cases tb_lock and tb_restart; the logic bench's lock_window_after_flag_tt and band-step ramps.
     - fixed: a count error after the flag clears lock at the end of its window, 32 edges after the flag, in tb_restart and the logic bench, and the band-step ramps keep lock through the hold (logic bench, 0 failures of 35, signoff sim of 0c2e521).
   * - G10
     - At ss -40 C the DAC's units and cascodes and the pump's output device kept under 100 mV over VDSAT at itail's voltage.
     - major
     - itail lowered by the ring; the code cascodes' gate vcas referenced to vdd by a low-threshold PMOS diode, so unit and cascode share the stack at every corner.
     - reach bench's margins at band 31 (reach_headroom).
     - fixed: section 7.
   * - G11
     - The duty buffers' standard pairs could not follow the ring's common mode at slow-cold, and a dead ring met range_low's max.
     - major
     - Low-threshold buffer pairs; the reach bench exits with an error where no settled oscillation is seen.
     - reach bench (buffer tails' margins, the divider's count); duty bench.
     - open: the buffers work at both ends of the common mode, but their delay mismatch on the new ring's smaller swing widens the XOR pulses (section 7).
   * - G12
     - The logic bench's plant read alpha from a table frozen from an earlier fit, so its cases would keep passing on an old loop.
     - major
     - The table is made by tools/band_table.py from signoff runs of the tune, model and dac benches and names the circuits it was taken on; the logic bench refuses a table of other circuits before any case.
     - logic bench on the regenerated table; its refusal in tests/test_logic_bench.py; pump_charge at every corner.
     - fixed: the committed table comes from the CI run of eddd738, whose circuits these are, and the logic bench reads 0 failed cases of 35 on it (signoff sim of 943098a); pump_charge is run again with alpha's change (section 8).
   * - G13
     - A new pair type moves the ring's own temperature coefficient, and the bias was trimmed against the old one.
     - major
     - Drift split again (the ring now slows by about 1.1% per 10 C at equal current), ib_dac made to rise with temperature.
     - loop bench's ring_drift at every corner; bench/drift.sp at ss_res_low.
     - fixed: ring_drift met, and tracking's margin is 524 LSB, 1.5 of the measured drift (section 7).
   * - G14
     - The ring's own devices gave L(1 MHz) -84 to -86 dBc/Hz, flicker-dominated, against -95.
     - major
     - Twice the least length, larger devices, a symmetric stage.
     - pn bench at every corner (pn_l1mhz, pn_jitter).
     - open: the ring's devices now read -93.4 to -93.9 dBc/Hz, nearly white; section 7.
   * - G15
     - The tail current's noise put L(1 MHz) at -75 dBc/Hz through the tail gate.
     - major
     - Filtered bias and DAC reference gates, a larger ring reference; the pump's gm stage and loop resistor left as they are until the proportional path is redesigned.
     - pn bench's tail term.
     - open: -79 to -84 dBc/Hz; section 7.
   * - P5
     - With extracted kit cells, the one-shot's maj3_1 passed no late-fb dn pulse at ss_hot.
     - blocking
     - o21a set arc; chain from ck | dn.
     - pdlate bench (bbpd_decisions, bbpd_sign_beyond).
     - fixed: 0 missed at every corner and crossing.
   * - P6
     - From power-up the search ran on XCF still charging through XRF, and failed.
     - blocking
     - BIAS_WAIT 8192 cycles, past XCF's charge from vdd through XRF.
     - powerup bench (powerup_search, powerup_band, powerup_tail).
     - fixed at every corner and crossing.

2. The project's second reading
-------------------------------

P1. Tracking eats the rail margin that a wake relies on. The plan leaves the code at least
2.5% from a rail after search and lets tracking move it freely, so a warm-up while locked
(about 21 C at 1.2% per 10 C) plus a 10 C drift in standby rails the code on wake, and LOST
then costs a full search (about 17 us against 3 us). Before the code comes within a 10 C drift
of a rail, the logic must step the band by one and shift the code by the band step's
equivalent in the same cycle, keeping lock; the model's relock run starts from the worst code
that tracking can leave.

P2. A ratio change while locked leaves lock high. No transition leaves LOCKED on a ratio
write, the proportional path holds most of the 10% step by itself (about 8 ns of static error)
and the code takes about 8,200 cycles to reach a rail. Any write that changes the ratio must
clear lock and enter SEARCH, or mark a search for the wake when written in standby.

P3. Switching the DAC's outputs on at wake disturbs the filtered mirror gate. A run of
txpll_bias and txpll_dac alone (tt, band 16, code 1024, en low for 1 us) gave 128.2 uA before
standby, 136.5 uA 0.1 us after wake (+6.5%) and 130.7 uA after 3 us (schematic, the DAC before
its repair). D3 is the same case seen in the whole loop.

P4. The PFD can be enabled just as the first fb edge arrives. The divider's first fb edge
comes about one reference period after its release, near the edge where pen rose, and a PFD
that missed that ref edge but saw the fb edge would drive dn for nearly a period. pen now
rises on ref's falling edge, 10 ns from either rising edge (rtl/txpll_logic.sv; Icarus case
tb_start).

3. Results of this revision
---------------------------

The cases of the first landing's review were taken up in this revision. Each line gives the
run that shows the state (schematic, ``signoff sim`` runs of the benches on this machine).

D1. The code units now sit below a stiff cascode, and each bit's switch pair is driven rail
to rail by matched drivers into a dump held within 60 mV of itail, with dummies for the
switches' charge. The dac bench reads history_error_lsb 0.09, 0.09 and 0.12 (met) and
toggle_error_lsb 0.04, 3.21 and 0.28 at tt, ss_hot and ff_cold, but settle_ns 13.2, 17.2 and
9.5 and glitch_lsb_ns 124, 139 and 64 stay over their limits of 5 ns and 32 LSB ns after three
recorded attempts (doc/notes/dac-d1-d3-attempts.md). The loop bench's stepped code gain agrees
with the operating-point gain within 2.3% at tt but not at ss_hot (26%). Open.

D2. The model's relock study set the gear's start to 16 LSB (rtl/txpll_integ.sv); the logic's
lock window is later work. The study also found that a 10 C rise moves the ring by about
1,300 LSB at tt, far beyond the plan's 200 to 250 LSB (doc/notes/model-drift-10c.md), which the
relock row must meet with the logic's band step. Partly fixed.

D3. The bias's other outputs now hang on their own diodes, so en no longer moves the DAC's
reference, and a one-shot at each edge of en bypasses the mirror filter. wake_error_lsb reads
3.7, 0.34 and 2.8 (met). The ring still runs 30 to 40% fast for the first tens of
nanoseconds after en, so the ring's start row is not met (doc/notes/ring-start-wake.md).

D4. The loop bench runs the specification's two runs at each corner (bench/loop.py); the
whole transistor lock at tt is ``make loop``, which locked in 78 minutes of one ngspice thread
(README, section 4; doc/plots/lock_tt.png). The loop bench took 47 to 52 minutes a corner at
tt and ss_hot in CI; the transistor run's operating point at ff_cold now converges (the
divider's TSPC nodes start in their reset state, doc/notes/loop-transistor-ff-cold-runtime.md)
and its decks run at trtol 7, and a design-time loop bench at ff_cold locked in 41.8 minutes.
`.ci/run` of commit 26242df took 3,597 s, twice the 30 minutes the specification aims at. `.ci/run` of commit f00a730, with the benches trimmed to their CPU shares,
took 16.3 minutes (section 4, A3). Fixed.

D5. The ring's tail is replica-biased: a replica stage and a follower hold the reference
device's drain at the tails' voltage, and the mirror ratio holds within 2% (doc/notes/
osc-replica.md). The tune bench prints start_ns, which the DAC's wake still holds over 20 ns.

D6. The pump's sources run all the time and are steered between v_p and vref. The pd bench
read charge_skew_ps 36.5, 45.2 and 1.8 at tt, ss_hot and ff_cold (met); the pump bench that
now carries the row reads 36.5, 49.4 and 26.1 (section 4, A1).

D7, W1, W2. txpll_bbpd samples the PFD's up at dn's rise with a one-shot set through one
o21a arc (high 1,027, 1,378 and 783 ps against a kit minimum of 300, 570 and 210 ps; pdsweep,
signoff sims of 65aa141), and a valid bit
cleared while pen is low travels with the sign through the resync. The pdsweep bench (54
points over a whole period, both branches, each from the opposite sign) reads disagree_ps 0
at every corner; the logic moves the code only on a valid sign (Icarus case tb_valid). The
PFD's arming stack was reordered after the sweep found a second pulse pair at ff_cold
(doc/notes/bbpd-ff-disagreement.md). Fixed.

V1, V2, V3. The transistor run deposits the settling run's logic state through a bench
wrapper (bench/txpll_logic_bench.sv), starts from a pre-run's node voltages with fb 200 ps
late, and shows no en or div_rst edge in its ten cycles; static error and spur come from the
settling run; the ring runs cover the preset band and its two neighbours. The planted 30%
ring-gain error reads above 20 (tests/test_model.py).

4. Results of the lock review
-----------------------------

The cases of the lock landing's review were taken up next. Each line names the run that
shows the state; "the CI run" is `.ci/run` of commit f00a730 in a clean clone (schematic).

E1. The transistor run's pre-run measures the core's ring at the deposited band and code, and
the deposited accumulator is moved by its error against the settling run's fitted
oscillator over the code gain (+17, +127 and -11 LSB at tt, ss_hot and ff_cold in the CI
run). The run's lock also needs every phase error of its last five cycles within 100 ps: they
stay within 45, 19 and 20 ps at tt, ss_hot and ff_cold (ss_hot: 193, 177, 129, 79, 42, 18, 1,
-8, -17, -13 ps). A model run whose ring is 0.2% off reads locked 0 uncorrected and 1
corrected (tests/test_transistor_run.py). Fixed.

E2. model/loop.py reads ACC_MAX, G_TOP and the floor gear from rtl/txpll_integ.sv, and a
changed or incomplete copy of the RTL text changes the constants or fails
(tests/test_model.py). With the logic's entry gear of 16 LSB the model locks at 1.26, 1.60
and 1.24 us from the settling run's start at tt, ss_hot and ff_cold (CI run). Fixed.

E3, H1. The dac bench now drives the ring's own tail input and toggles 1023/1024 at bands 6,
10, 12 and 14 at every corner: toggle 2.83, 14.4 and 1.37 LSB and glitch 543, 535 and 189
LSB ns at tt, ss_hot and ff_cold, worst at band 14 (CI run). The band carry from 15 to 16
misses at ss_hot (32.8 LSB against 30), and the dumped band units sit 67 mV below VDSAT
there. Open: the DAC's repair is later work.

E5. With ngspice's model check on, pdsweep at ss_hot stopped on the hvt PMOS of the
one-shot's dlygate4sd3_1 cells. The delay is now one dlymetal6s6s_1 and two clkdlybuf4s50_1,
whose models pass the check at every corner; pdsweep at ss_hot with the check on gives the
same 54 points as with it off (doc/notes/bbpd-model-check-ss.md). Fixed.

E6, F3. The loop bench reads the ring's drift at held settings, each temperature its own
transient from its operating point: 5.20, 4.00 and 6.29% per 10 C at tt, ss_hot and ff_cold
against 1.2%, with the stepped readings beside them (5.36, 4.41 and 6.14%; CI run). The ring
runs that the settling run's oscillator is fitted from are held settings too. The bias now
feeds the DAC from a VGS-over-R reference less an hvt copy of the core, so ib_dac falls about
1.8% per 10 C, and a design-time drift deck (bench/drift.sp) reads -0.18, +0.39 and +0.78% per
10 C at the band each corner locks in (tt, ss_hot, ff_cold; schematic), with the tune bench's
range and overlap still met (doc/notes/bias-drift-tc.md). Open until the loop bench's row is
run on it.

A1. The pd bench searches the flip on PFD and retiming flop alone, loaded by the pump's
switch drives and the logic's flops; the pump bench holds bias, DAC, pump, PFD and
retiming flop with the ring's input network on itail and four duty buffers on ib_buf, and
gives the pump's charge at its own flip. pdsweep is loaded as the pd bench. CI run:
static_phase_error_mismatch 50.5 ps worst of ten samples, pump_charge 36.5, 49.4 and 26.1
ps, disagree_ps 0 at every corner. Fixed.

A2. The Makefile names signoff/txpll.toml, and an empty or missing configuration fails
(tests/test_make.py). Fixed.

A3, F1. Every bench prints its CPU minutes and `make check` prints their sum. The CI run's
sign-off took 115.4 CPU minutes and 15.5 minutes of wall time, each bench within its share
(README, section 5). Fixed for the benches built.

F2. The settling run counts fb edges in every reference cycle from pen's rise to 20 cycles
after it: no cycle with other than one edge at any corner (CI run). Fixed.

F5. The core's ring against the settling run's fitted oscillator (project row ring_error):
0.100, 0.679 and 0.066% at tt, ss_hot and ff_cold against 0.3 (CI run). Open at ss_hot.

5. Results of the blocks over temperature and supply
----------------------------------------------------

The bias, DAC, pump and model were changed for the lock review's cases of temperature and
supply. Each line names the run that shows the state; "the CI run" is `.ci/run` of commit
99e7f5c in a clean clone (schematic).

E6. ib_dac now comes from a VGS-over-R reference (XMC1 over XRC, with a follower and a 1:1
PMOS mirror) less an hvt copy of the core, so it falls about 1.8% per 10 C at every corner
against the ring's own rise of 1.1 to 2.3% per 10 C at equal tail current
(doc/notes/bias-drift-tc.md). The loop bench's drift row reads 0.151, 0.315 and 0.819% per
10 C at the preset bands 15, 19 and 10 (tt, ss_hot, ff_cold; -28, +86 and +125 LSB), with
the stepped readings 0.162, 0.303 and 0.863% beside them (CI run). The tune bench keeps its
range and overlap (lowest 0.748 GHz, highest 1.765 GHz, overlap 59.6% at the worst corners).
Fixed.

E3. The band dump diode XMDD has four of XMD's five fingers and stands within 60 mV of itail
from band 4 to 15 at ss_hot, and the ring's tail gate is passed through a low-threshold pass
gate. The least headroom over VDSAT reads 432, 437 and 466 mV on the dumped band units, 323,
331 and 348 mV on the base units and 154, 168 and 128 mV on the code units at tt, ss_hot and
ff_cold, and the band carry 15 to 16 and back 0.73, 0.74 and 0.70 LSB against 30 (CI run).
At the ss_cold crossing the base and code units keep 96 and 52 mV and the carry reads 54 LSB
(doc/notes/crossings-dac.md). Fixed at the three corners, open at that crossing.

E4. The pump's gm tails are 32 units, the pair W 56, i_B folded into itail through a PMOS
mirror and vref lowered to 0.62 V at tt. At ss_hot the tails keep 254 and 344 mV over VDSAT
with up and dn held, the devices driving itail 600 and 640 mV and the pair 375 and 281 mV
(CI run). At tt the pump bench stops on a time-step failure since the new DAC reference was
merged (doc/notes/pump-bench-timestep-tt.md); the same figures at tt read 262 and 402 mV on
the pump's own tree (doc/notes/pump-gm-headroom-ss.md). At the ss_cold crossing the tails keep
86 mV with up held. Fixed at ss_hot, open at that crossing.

H1. Every band, ip_ref and code pair is two PMOS switches driven from one shared drive a
bit, whose falling edge is about three times faster than its rising one, so the two gates
cross near 0.2 V and one side is always on. This is the fourth recorded attempt at the code
rows (doc/notes/dac-d1-d3-attempts.md). The dac bench toggles at bands 6, 10, 12, 14, 15 and
19, the last two where the loop now locks at tt and ss_hot: toggle 1.78, 4.66 and 0.86 LSB,
glitch 655, 828 and 628 LSB ns and settle 22.8, 24.4 and 23.2 ns at tt, ss_hot and ff_cold
(CI run). Open: toggle missed at ss_hot, glitch and settle missed.

DAC wake. XKW, a PMOS gate area on the mirror gate whose channel forms with the units', puts
back the charge that the units' start takes off it (doc/notes/dac-wake-kick.md), and the
pump's and the bias's switched outputs come up without overshoot
(doc/notes/ring-start-pump-bias-wake.md). The DAC is within 9.5, 7.1 and 7.0 LSB of static
from 0.2 us after en, and the ring starts within 17.3, 16.6 and 16.4 ns at tt, ss_hot and
ff_cold (CI run). Fixed.

F4. The model bench's relock (model/relock.py) starts TRACK_MARGIN_LSB (375) from a rail,
drifts 10 C towards it and wakes through the logic's sequence, gear, lock flag and band step
with the DAC's wake measured in its own runs: 1.42, 2.06 and 2.06 us at tt, ss_hot and
ff_cold on the measured drift, and 2.06 us at each on 250 LSB, with no band step (signoff
sim of 8ad0a84, doc/notes/model-relock.md). The cocotb case of the two thresholds is the
logic bench's.

F2, F5. The core's ring against the fitted oscillator reads 0.009, 0.016 and 0.004% (CI
run): F5 is fixed. The settling run's fb count reads one cycle at every corner, where the
last fb edge before pen falls just after the ref fall that opens the first counted cycle
(doc/notes/loop-settle-fb-boundary.md). F2 is open until the wake places fb away from
that fall.

6. Results of the logic
-----------------------

The logic was built whole in rtl/ (band search, fb Gray count, lock and LOST, band steps,
standby behind clock gates, wake) and judged by the logic bench, cocotb around the model on
each corner's band table from the tune bench, and by the whole transistor deck. "The CI run"
is `.ci/run` of commit a533ca4 in a clean clone (schematic); the logic bench's figures come
from `signoff sim` of 0de34d2, which adds it and the band-step change below.

R1, R3. The search runs open loop with pen low and the code at 1024, five 64-cycle binary
steps and two 256-cycle counts, 864 cycles in all. The cold starts at N = 10, 11 and 12 on
each corner's table choose the nearest band and lock within 103 cycles of the search's end.
With the reference moved so that N times f_ref lies 6.0% above the top band's highest ring
or 5.7% below the bottom band's lowest, the margin asserted before the run, the search ends
in search_fail at every corner.

R2, F2. The divider is released on ref's fall after k+2, so its first fb edges land within
1.7 ns of ref's rise and pen rises on the fall between them (doc/notes/logic-wake-release.md).
The settling run counts one fb edge in each of the 20 cycles after pen at tt, ss_hot and
ff_cold (CI run). The wake bench runs the whole transistor deck woken by the logic with the
ring's phase at the release moved by 0, 1 and 3 kit delay cells on en: no slip in 20 cycles
at any phase or corner (CI run; doc/notes/wake-release-on-rise.md gives the slip that the
release on ref's rise left at tt).

R8. In standby only the three clock-gate latches see ref. The standby bench reads 78.07 uW at
tt, the analog top 68.75 uW on transistors (bias 17.39, DAC 48.34, retiming flop 2.94) and the
mapped logic 9.31 uW from the kit's Liberty (CI run). The DAC's share stays over the plan's
(pending: dac-standby).

V4, W2. A ratio write while locked clears lock and searches, and in standby it keeps en low
and search_fail clear and searches after the wake; both lock at the new N. Leaving SEARCH and
STANDBY with the sign held wrong and fb's first edge 9.5 ns late, the code holds until the
first valid sign (logic bench).

F4. A band step taken while locked left the integral up to 108 LSB to take up, since the
band unit is 676, 822 and 607 code LSB at tt, ss_hot and ff_cold against BAND_CODE_LSB's 714,
and lock fell for one or two windows. lock is now held through two failing windows after such
a step with the fb count and rail checks on (doc/notes/logic-band-step-lock.md): the 40 C
ramps at each corner step the band with lock held. The model bench's relock from 375 LSB off a
rail reads 2.06 us at every corner (CI run). The logic bench reads 0 failed cases of 33 and 0
unknown output bits after reset.


7. Results of the oscillator's redesign
---------------------------------------

The ring, its input network, the duty buffers' pairs, the DAC's base and cascode bias, the
bias's DAC reference and the pump's wake were redesigned together for range and noise. The
figures name their runs; every one is schematic, and the phase-noise figures are estimates.

G1, G2, G10. The stage is an nfet_01v8_lvt pair (W 42, L 0.3) and latch (W 12, L 0.3) on
pfet_01v8_lvt diode loads (W 84, L 0.42), with nfet_01v8_lvt tails at L 0.5: at ss, 1.71 V, -40 C, band 31 the loads take a VSG of
about 0.68 V and the pair a VGS of about 0.72 V (the sizing tables, as the ring's comments
give them), and itail sits at 0.72 V there (1.55 V before). The code cascodes' gate is now a low-threshold PMOS diode from vdd, so
every unit and cascode keeps over 140 mV at all six cases of the reach bench, and the ring's
tails 103 mV at the worst (doc/notes/dac-cascode-bias-vdd.md; reach bench, signoff sim of
49dcc70). Band 0 runs on 10 base units: clk_out 0.956 GHz at ff, 1.89 V, 125 C (reach
bench, design-time copy of 9d1e3c4).

G11. The buffers' pairs are nfet_01v8_lvt W 8 and their tails keep over 100 mV at band 31 at
every case. On the new ring's swing (272 mV single-ended at tt, 1.06 V/ns at the crossing)
their delay mismatch sets the XOR pulses: 42.67 to 60.28% over ten samples at tt (duty bench,
signoff sim of b798d90), while the ring's own taps stay within 89.1 to 89.3 degrees
(doc/notes/duty-buffer-lvt-ring.md). Open, with the rows on signoff/pending.

G13. At equal tail current the new ring slows by 0.65 to 1.18% per 10 C, where the old one
sped up. ib_dac now takes XMPI's share of the core at XMC1's drain and rises 0.8 to 1.2% per
10 C (doc/notes/bias-drift-lvt-ring.md). ring_drift reads 0.52, 0.68 and 0.07% per 10 C at tt,
ss_hot and ff_cold (loop bench at tt on 9d81cf3 and at ss_hot on e3dc844, model bench at
ff_cold on b798d90; signoff sim), and the drift deck 0.23% at ss, 1.71 V, 125 C with res low. The drift
is 349 LSB per 10 C at ss_hot, where the code gain is lowest (12.2 kHz a LSB), so tracking's
margin (TRACK_MARGIN_LSB) is now 524 LSB, 1.5 drifts, where 375 left 1.07. On the same fits
model/relock.py reads the relock at ss_hot in 2.70 us with no band step, from 2.98 us after
one (doc/notes/model-relock.md, model, schematic).

G14, G15. The pn bench (doc/notes/pn-bench.md) reads the ring's devices at -93.4 to -93.9
dBc/Hz at 1 MHz (from -85.0 to -86.1) and its jitter term at 6.6 to 6.9 ps (from 17.2 to
20.5), and the tail at -79.3 to -84.2 dBc/Hz (from -75.9), with the xhigh poly resistors'
thermal noise carried by stand-ins, since ngspice gives the kit's xhigh body none (signoff sim
of e35f857; doc/notes/pn-attempts.md lists the three attempts). Open.

Start. The new ring leaves a balanced state slowly and runs fast while it grows, so every
bench now starts it unbalanced or reads it settled (doc/notes/drift-held-start.md). From
standby the ring starts in 16.40 ns at tt with a kick on stage 1's pull-up at en's rise and
the pump's gm stage brought up without sinking itail; ss_hot and ff_cold read 27.13 and 72.23
ns, where the pump's tail gate and the DAC still settle (doc/notes/ring-start-after-wake.md).
Open.

8. Results of the 2 MHz loop
----------------------------

The lock count and the two benches that read the loop were revised, and the proportional
path's resistor ratio was tried. The figures name their runs; every one is schematic, and the
relock figures come from the model.

G3. The fits split alpha as S k g_prop R, the ring's relative gain, I_p against itail and the
gm stage. g_prop R is already 6.21 to 6.27 over the corners, and the spread comes from k: the
narrow ip_ref copies give 0.80 to 1.13 of their share and the base is copied as 16 units
against its 10, so I_p follows the band. With ip_ref copies of W 1 L 9.7 of every unit, R_S as
eleven strings of three units of R and the DAC's wake kick split to match, the model bench
read f_c 1.966, 1.798 and 2.186 MHz and relock 2.12, 2.26 and 2.12 us at tt, ss_hot and
ff_cold (signoff sim of 392bdf9). In the `.ci/run` of 3f820bd the strings' xhigh cells
overflowed their body expression in operating points at ss_hot (the loop bench's ring run,
two duty samples), so that pump and DAC are not in this tree; the next form of R_S has no
inner nodes (doc/notes/loop-alpha-resistor-ratio.md). On the present pump the model bench's
relock with the restarting count is given in README section 3.

G9. Before the flag the count starts again at a failing cycle; from its rise, windows run on
from it as before (doc/notes/logic-lock-count-restart.md). Tracking's band step shifts the
code by 727 LSB, the middle of the band steps over the table's bands and corners, and lock is
held through four windows after it (doc/notes/logic-band-code-lsb.md).

G4, G12. Every duty sample now runs at 1.2 GHz within 0.30%; the pulse rows read 43.03 to
56.87% there and stay open (signoff sims of e0dcd9e, doc/notes/duty-correction-gain.md). The
logic bench's table names the circuits it was made on and is refused on others
(doc/notes/logic-table-present-circuits.md).
