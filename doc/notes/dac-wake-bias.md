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

Fix (attempt 3): the bias no longer moves ib_dac at en (the note on the bias outputs'
kick). In the DAC each edge of en has its own one-shot of about 0.35 us (an RC per edge,
emptied while its edge is not running, so any standby length gets a whole pulse). The units
start about 0.5 ns after en (ena, six slow inverters, also gating the band drives), after
XSF has lifted XCF off gp, so the start kick never reaches XCF. XCF then holds the value
from before standby, and gp, tied to the diode, is back within tens of uV before XCF is
joined again. Half-size dummies driven the other way take back the charge of XSF and XSW.
A wake run at tt (2 ns step) then shows XCF unmoved at wake, the one-shot ending 356 ns
after en, and the tail current within 2 LSB of its level before standby at 0.5 us.
