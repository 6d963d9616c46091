# Code edges lift the drives' low rail vl, and every switch node follows

Seen: a toggle run of bias and DAC alone at tt (code 1023/1024 every 20 ns, band 10, 25 ps
maximum step, vl, vcas, gc, the switch nodes and the array nodes saved) showed vl jumping
by about 25 mV at every code edge and decaying with a time constant of about 40 ns, the
switch nodes (cs10, cs9) following it, and the array's drains (cu10, cu9) moving by about
3 mV, which raised the code diode's gate gc by about 25 uV an edge. The tail current
dipped by 400 to 600 nA (70 to 100 LSB) for 1 to 2 ns after each edge and stayed 10 LSB
or more from its final value for over 5 ns.

Cause: on every edge one driver of each changing bit pulls its switch's gate from vdd down
to vl, so the gate charge of the switches (up to about 36 fC for code10's W 16) always
flows into vl, whose NMOS diode carries 3.85 uA and has a 1.8 pF capacitor. Every switch
that conducts has its source at vl plus its own gate-source voltage, so each switch node
moves with vl and takes its charge out of its bit's current.

Tried: a flipped follower for vl (a low-threshold PMOS with its gate on vss and its bulk
on vl, biased from the code reference, driving the NMOS's gate). With W 1 L 0.5 it sets vl
to 0.63, 0.59 and 0.66 V at tt, ss_hot and ff_cold; with W 0.42 L 2 (0.85 V, the sizing
that was run in the toggle deck) the follower's gate node slewed on its 0.47 uA bias and vl
still took about 10 ns to recover, so it was not kept. The rail must recover well within
1 ns: the follower's inner node must run far more current, or the switches' gate charge
must be halved (narrower switches need headroom that the cascode does not have at
cs10 = 1.35 V against cu10 = 1.45 V).

The dac bench's steps at tt (50 ps maximum step, read from XMRD's drain current) show the
same pattern. Steps down to code 0 are within 1 LSB after 2 ns. Every step that turns a
bit on is short at 1 ns (0 to 2047: 2,058 LSB short, 1023 to 1024: 1,184 LSB short), is
within 200 LSB after 2 ns, and then rises 20 to 75 LSB above its final value between 10
and 20 ns before coming back within 1 LSB only after about 40 ns.

Fix (attempt 3): vl is gone. Every switch gate swings from vss to vdd through plain
inverters, so no rail of the cell takes the gate charge. Each bit has the same driver chain
and the same gate load (dummy gates bring every node to code10's), so the gates of a code
step move within about 30 ps of each other at tt. vcas runs a band unit into its diode
with a 3.2 pF capacitor and moves by under 40 uV at an edge. The cascodes are
pfet_01v8_lvt at L 0.5 (at L 0.15 a seventh of each switch-node step reached the array
drains, which settled with about 5 ns; a pfet_01v8 at L 0.5 left the array 0.1 V). A band
unit stands in the code dump so it stays within 60 mV of itail at every code and band, and
a half-size dummy on itail, driven by gd, takes back the itail switch's gate charge.

Result (bench dac, schematic, attempt 3): the settle and glitch rows are still missed
(the note on the code glitch); history is within 0.2 LSB at every corner run.
