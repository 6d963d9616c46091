# Settling run: the logic's own lock ends it in LOCKED

Seen: with the lock window built, the settling run's logic entered LOCKED at 1.52 us and held
it to the run's end at tt (signoff sim of 4d4af69, schematic). The transistor run starts from
the state dumped just before the settling run's last reference edge, and bench/transistor.py's
check_state refuses any state but TRACK ("state 4 is not TRACK (3)" on that dump), so the
loop bench stops before its transistor run.

Cause: check_state was written when the logic had no LOCKED state. TRACK and LOCKED act alike
on the integral path; LOCKED only raises lock and widens the band-step margin.

Fix: check_state takes TRACK or LOCKED (commit 4b718f4). The bench wrapper deposits TRACK
with lock low and a new window, whichever of the two the dump held. A copy of 4d4af69 with
that one change ran the loop bench at tt: locked 1, settle_fb_miscount 0, model_error_pct
24.19%, phase_error_ps 26.69. The wrapper's Icarus cases in tests/test_transistor_run.py now
compile the kit's clock gate model (bench/cosim.py's kit_verilog() and KIT_DEFINES), and
tests/cases/transistor/tb_deposit.sv drives fb once a cycle, since without fb edges the logic
counts a count error in each cycle and takes LOST on the fifth edge. The CI run of 2eb8387
locks at all three corners through this path.
