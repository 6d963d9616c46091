# The settling run had no fb in a run folder with capitals

In a clean clone made by `mktemp -d` (a folder such as /tmp/tmp.XJIWTLGhDa), `signoff run`
failed the loop bench at every corner with "edge_phase_error: 20 ref edges and 0 fb edges".
The same commit had passed in /work/main.

Cause: ngspice lowercases the parameters of a `.model` line, strings among them, so the
d_cosim model's `sim_args` (the logic's .vvp) and the d_source's `input_file` (the register
writes) named a folder that does not exist when the run folder's path holds capitals. The
logic never started: en, div_rst and pen stayed low, the behavioural divider was held in
reset, and fb never rose.

Fix: bench/cosim.py writes the .vvp and the vector file into the run folder and names them
from there (ngspice runs in that folder), so no path with capitals reaches a `.model` line.
A clean clone in a folder with capitals then ran the tt settling run locked (static phase
error 24.2 ps, the same figure as before the change; loop bench, schematic).
