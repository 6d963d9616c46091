# The pn bench: the ring's phase noise from its ISF

The pn bench (bench/pn.py, arithmetic in tools/phasenoise.py) estimates the ring's phase
noise at its 600 MHz setting at the corner. It runs the tune fixture (bench/tune_fixture.spice
with spice/txpll_osc.spice) and finds band and code from its own held runs: bands 6 and 14
at mid code place the target among the bands, then the band nearest it is held at codes 512
and 1536 at once and the code is interpolated. A target outside those codes moves the band
one step that way. Every held run and both kick transients start the ring with a 5 fC kick
at 0.5 ns, because the low-threshold ring sits at its balance from the operating point for
about 16 ns (band 8 code 400, tt), and the first bench's first kick at 22 ns found no
crossing before it. A held run reads 5 periods from 5 ns, which read 600.14 MHz at tt
against 599.99 MHz from 8 ns (the start kick has settled by then).

## Impulse sensitivity function

One transient holds the ring's tail gate (xosc.xr.vbn) by an ideal source at its own
operating point and pushes 40 charge kicks of 1 fC into o1p from 14 ns (a 3 ps trapezoid of current
from a bench source). The kicks are 2.618 periods apart, so their
phases spread over the cycle whatever the period. Every zero crossing of the four
differential outputs, rising and falling, is read in the windows from 2 periods after a
kick to the next kick; one period and one offset a crossing kind over the whole run, and an
intercept a window, give the unkicked phase, and each kick's phase shift is the step of the
intercept across it. Gamma/q_max is that shift over the charge, positive for an advance. The
ISF is taken linear between the 1 fC samples (a Fourier fit of five harmonics rang at the
sharp lobes). A second, short run repeats the first 4 kicks at 2 fC at the same times, so
its first kick meets the ring at exactly the phase of the first 1 fC kick and the others
within the shifts before them; read against the ISF at their own phases, they give the
linearity error. Read instead against 2 fC kicks placed after the 1 fC ones in the same
transient, the linearity error was set by the interpolation on the ISF's steep flanks
(-5.7% in the signoff sim of 2c428a3 at tt, +1.2% with a Fourier fit). After the kicks the
held gate steps by +5 mV and -5 mV for 6 periods each, and df/dvbn is read from the last 3
periods of each.

The transient runs at a 20 ps step limit. At 33 ps the kick readings moved by up to 0.8 ps
against the 20 ps run (the forced small steps at each kick shift the numerical phase), the
ISF's own check of df/dvbn (below) read 4.74 against 6.54 GHz/V, and the 2 fC kicks read
8.6% off. At 20 ps the settle time of 2 periods moves no reading by more than 0.05 ps
against 2.5 periods, and the fit's residual is a few tens of fs (design-time runs at tt,
band 15 code 860, schematic).

Held so, the DAC and the pump reach the ring no more (itail is a replica input, tied to
the gate by the ring's pass gate), so both kick transients leave them out and hold itail at
its operating point, read with vbn from an operating point of the whole fixture. They were
half the transient's devices and most of its time: at tt, band 10 code 972, the kick
transient took about 74 s against about 4.5 minutes with them, and its ISF read Gamma_rms
0.3% and the dc term 0.8% lower, the two ISFs 2% rms apart where one is interpolated at the
other's phases (the start moved the kicks' phases, design-time runs, schematic).

## Noise currents

At 16 phases of one unkicked cycle before the first kick, the eight outputs and the tail
gate are held by sources at their values from the transient. Each holding source's current
is read by a current-controlled voltage source, so .noise gives the short-circuit noise
current into the node with the ring's own devices alone. o1p is read at every phase and
stands for all eight outputs: output i is o1p's waveform delayed by its phase lag (from the
fundamentals of the sampled waveforms), so its L is o1p's, and the ring devices' L is eight
times one node's. At the first phase every output is read, and each agrees with o1p at the
phase it copies within about 0.2 dB at 1 MHz (symmetry_worst_db). The noise currents of
the two sides of a stage are correlated, which the sum over nodes does not carry.

Per node, with g = Gamma/q_max and S(phi, f) the one-sided noise current:

    L(df) = 1 / (2 dw^2) * { [mean g sqrt(S(phi, df))]^2 + mean g^2 S(phi, f_w)
                             - [mean g sqrt(S(phi, f_w))]^2 }

Noise near dc (flicker and white) reaches the phase through the dc term of Gamma_eff, and
white noise near the harmonics through the rest of its power; f_w is the ring frequency,
well above the flicker corner. l1m_ring_white_dbc takes the white level at every offset.

## Tail

With the tail gate set free (its holding resistor at 1e12 ohm, noiseless) and the ring
held, .noise gives the gate's noise voltage with the bias, DAC, pump at rest, XMD, XMC and
the replica live, averaged over the 16 phases. The tail is one source on every stage, so
its L is Kv^2 S_v / (2 df^2) with Kv = df/dvbn from the transient. As a check of the ISF's
scale and sign, an ac run at each phase gives each output's current per volt of the gate,
and mean over the phases of the sum of g times that current, over 2 pi, is the same Kv
(dfdvbn_isf_ghz_per_v). On the first ring it agreed within 1.2% and 1.6% at tt and ss_hot
and read 15% high at ff_cold (8.64 against 7.54 GHz/V, signoff sim of e5043d1, schematic).

## Xhigh poly stand-ins

The kit's xhigh poly body is a resistor whose value is an expression of its own voltage,
and ngspice gives it no thermal noise, so a .noise run of the kit cell carries only its two
heads (about 112 ohm each). The noise decks therefore run every xhigh instance of the cells
(seven: XRB, XRC and XRRF of the bias, XRF, XRDR and XRDF of the DAC, XRP of the pump) as a
bench cell that keeps the kit's heads and parasitic caps and makes the body a plain resistor
of the kit's own equation at the corner,

    R_body = rs (l - 0.0592) / (w - 0.056 - 0.0672 max(0.69 - w, 0))    (um, ohm)

with rs = 2000, 2300 and 1700 ohm/sq at the nominal, high and low resistor corners, so
7.38 kOhm/um at w = 0.35 and tt. The kit's voltage and substrate factors (under 0.1% here)
are left out. The kit gives the body a temperature coefficient (tc1 about -2.5e-3/K), but
ngspice drops it on the expression resistor: l = 135 reads 995.5 kOhm at tt and 1144.8
kOhm at ss_hot (125 C), exactly the ratio of the sheet resistances. The stand-in leaves it
out as well, so the operating point stays the kit cell's. The bench checks this on the two
instances that carry current, XRC and XRB: their V/I at the operating point, from the first
head's current, is read in the kick transient (kit cells) and in the noise deck (stand-ins)
and must agree within 0.5%. The product netlist keeps the kit cells, and the kick
transient and held runs run them.

The gate's noise run also writes each stand-in body's share, so the tail is given with
them (l1m_tail_dbc) and without them (l1m_tail_kit_dbc, what the kit cells give). The high
poly resistor (res_high_po, the pump's XRS) is plain model resistors and noisy as it is
(l = 2.4 reads 3351 ohm and 7.45 nV/rtHz, 4kTR), and the MIM capacitor is a plain linear
capacitor.

## Jitter

The ring's jitter term is the phase variance of 2 L(f) |f / (f + j 2 MHz)|^2 from 10 kHz to
25 MHz, over 2 pi f_ring; clk_out's time jitter equals the ring's.

## CPU time

On the first ring the bench took 6.68, 5.58 and 11.1 CPU minutes at tt, ss_hot and ff_cold
(signoff sim of e5043d1). The low-threshold ring's kick transient alone took about 4.5
minutes at tt with the whole fixture, so four changes bring the bench back within its
share: the kick transients leave out the DAC and the pump (above); the held runs are the
bench's own, 5 periods from 5 ns after the start kick, with both side codes of a band run
at once; the tail gate's noise is read at one phase, since with the outputs held it moved by
under 1e-6 dB over the 16 (tt); and the first kick comes at 14 ns. The 20 ps step and the
2-period settle are kept: with the windows from 1 period after each kick, the readings moved
by up to 0.057 ps and the ISF's dc term by 3% against 2 periods (the kick transient of the
signoff sim of 5f91e97 at tt, band 10 code 972, read again with shorter windows).

## Figures

The table gives the bench's figures at the three corners (signoff sim of e35f857,
schematic, estimates from the ISF and .noise). Tail and total are given with the xhigh poly
bodies' noise and, in parentheses, without it, as the kit cells give it; the three runs
took 19.0 CPU minutes in all.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code | 10, 958 | 22, 1602 | 2, 1517 |
| f_ring (MHz) | 599.71 | 599.42 | 599.63 |
| L(100 kHz) ring devices (dBc/Hz) | -73.54 | -73.34 | -73.62 |
| L(1 MHz) ring devices (dBc/Hz) | -93.68 | -93.42 | -93.90 |
| L(1 MHz) ring devices, white part (dBc/Hz) | -93.66 | -93.41 | -93.88 |
| L(100 kHz) tail (dBc/Hz) | -55.85 (-56.16) | -58.42 (-58.81) | -52.20 (-52.39) |
| L(1 MHz) tail (dBc/Hz) | -81.88 (-82.20) | -84.22 (-84.54) | -79.34 (-79.66) |
| L(100 kHz) total (dBc/Hz) | -55.77 | -58.29 | -52.17 |
| L(1 MHz) total (dBc/Hz) | -81.60 (-81.90) | -83.73 (-84.01) | -79.19 (-79.50) |
| jitter, ring devices (ps) | 6.71 | 6.91 | 6.56 |
| jitter, tail (ps) | 29.9 (28.7) | 23.5 (22.4) | 40.8 (39.4) |
| jitter, both (ps) | 30.6 | 24.5 | 41.3 |
| Gamma_rms (rad/fC), dc over rms | 0.008309, -0.349 | 0.006859, -0.281 | 0.009692, -0.415 |
| linearity error (%) | 0.98 | 0.035 | 1.8 |
| vbn at 100 kHz, 1 MHz (nV/rtHz) | 34.42, 17.20 (16.57) | 39.41, 20.24 (19.52) | 35.90, 15.78 (15.22) |
| df/dvbn, ISF check (GHz/V) | 6.62, 6.948 (+5.0%) | 4.295, 4.453 (+3.7%) | 9.66, 10.33 (+6.9%) |
| symmetry worst (dB) | 0.35 | 0.18 | 0.52 |
| CPU minutes | 5.02 | 5.54 | 8.47 |

Of the xhigh bodies, the pump's loop resistor XRP puts the most on vbn at 1 MHz (4.09, 4.87
and 3.50 nV/rtHz at tt, ss_hot and ff_cold), then the bias's XRB (2.0 to 2.2), the DAC's XRF
(0.5 to 0.9), XRC (0.1) and XRRF (0.07); XRDR and XRDF, on the DAC's wake delay, put nothing
there. Together they move the tail's L(1 MHz) by 0.3 dB, because vbn carries 15.2 to 19.5
nV/rtHz at 1 MHz without them. At 1 MHz the tail is 9 to 15 dB over the ring's own
devices, whose L(1 MHz) lies within 0.03 dB of its white part, and whose jitter term is 6.6
to 6.9 ps.

The ISF's own check of df/dvbn reads 3.7% to 6.9% high. With 28 kicks the same setting at
tt read 4.2% high (design-time run of 31d5c81's bench), so the kick count is not what sets
it; the check's product of ISF and gate gain is sampled at only the 16 noise phases, which
is the next suspect. The ring figures carry that doubt, about 0.3 to 0.6 dB.
