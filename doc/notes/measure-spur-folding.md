# spur_dbc read 3 dB high on a square clock

Seen: the first tools/measure.spur_dbc resampled the clock by point values; on a synthetic
phase-modulated square clock with a -46 dBc sideband it read about 3 dB off and failed its own
known-answer test (tests/test_measure.py).

Cause: point sampling of a square wave folds its odd harmonics back onto the band, some of
them onto the reference sidebands.

Fix: each uniform sample is the waveform's mean over its interval (a box filter before
decimation), with a Hann window for the carrier that never falls on a bin. On exact-edge
phase-modulated clocks it now agrees with J1/J0 within 0.01 dB at -46, -66 and -86 dBc.
