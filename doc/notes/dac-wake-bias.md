# Wake error: the mirror diode's node is not back when the one-shot ends

Seen: a wake run of bias and DAC alone at tt (band 10, code 1024; standby from 20 ns to
1020 ns; 2 ns maximum step; gp, gf, ib and the one-shot's pw saved) read the tail current
522 LSB high 0.5 us after en rose. At wake, ib (tied to gp through XSW) fell 65 mV and
was still 63 mV low 80 ns later. The one-shot ended 190 ns after en rose (it lasts 480 ns
after en falls, since the delay is an RC into an inverter's threshold), XCF was joined
again and shared its charge, and 0.5 us after en gp was still 4 mV under its value before
standby, while ib itself was still 0.9 mV low. One millivolt on gp is about 150 LSB.

Cause: the diode node does not come back within the pulse, and part of its slow recovery
is the bias's ib_dac after wake (ib moves by 0.9 mV with the DAC's units already settled),
which the DAC's filter cannot correct. A second run kept XCF on gp and bypassed only XRF
during the pulse; XCF then followed the dip and the error 0.5 us after wake was 3,450 LSB.

Status: open. The one-shot must last until ib is back within 0.2 mV (30 LSB), and the
bias's ib_dac must itself settle that closely within 0.5 us of en; neither is shown yet.
