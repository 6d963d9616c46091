# Pump gm stage: no headroom with regular pfets, then a compressed step

Cause 1: the gm pair as `pfet_01v8` with gates at vref (0.68 V): the regular pfet needs
Vsg ~ 1.25 V at 10 to 40 uA, so the common source sat at 1.77 V and the tail current source
was in triode; the pair carried 8.7 uA of its 40 uA and the held up step gave +7% of tail
current (tt, band 16).

Fix 1: pair, tail and the tail's diode as `pfet_01v8_lvt`.

Cause 2: a single 80 uA tail with an lvt pair in moderate inversion steered almost fully at
the top band (v_p - vref = 0.21 V): +32%/-32% of tail current there, no larger with a wider
pair.

Fix 2: two 80 uA tails joined by a high-poly degeneration resistor (1.2 kOhm): +36%/-37% at
band 31 and +30%/-30% at band 0, tt. The band-0 shortfall comes from the standing i_prop and
ib_ring, which do not scale with I_p.
