# osc: XOR high pulses alternated 42% / 54%

Cause: the static XOR takes each input and its complement; the complement came through an
inverter, so edges of xo set by a true input came one inverter delay earlier than edges set
by a complement. The two high pulses in one ring period differed by about two inverter
delays (schematic, tt, 684 MHz ring).

Fix: txpll_halfadder takes the true inputs through an always-on pass gate (s1t, s2t) that
matches the inverter's delay. High pulses then 50.1-50.4% at tt; the remaining split of the
low pulses was taken out by the duty buffer's first inverter (XMI1P 1.5 um), giving clk_out
49.8% / 50.2% at 602 MHz, tt.
