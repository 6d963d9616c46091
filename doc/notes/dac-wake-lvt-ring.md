# DAC wake at ss_hot after the bias slope change

The dac bench's wake row (the stage tail from 0.2 to 2 us after en rises from standby, against
its static value) read 9.5, 7.1 and 7.0 LSB at tt, ss_hot and ff_cold on the earlier bias and
ring. On the low-threshold ring, with ib_dac taken from VGS/R plus a share of the core (so it
rises with temperature), the DAC's mirror filter at 1 MOhm and the cascode gate referenced to
vdd, it reads 48.2 LSB at ss_hot (dac bench, signoff sim of 9d1e3c4, schematic).

Cause: not isolated. The wake-kick device XKW (a PMOS gate area on gp whose channel forms with
the units') was trimmed to L 15.5 on the earlier bias, whose DAC reference fell with
temperature, and it has not been trimmed again. The filter resistor is not the main part: with
XRF back at 200 kOhm the same bench read 40.2 LSB (design-time copy of 9d1e3c4, schematic).

Fix: open. XKW's length is to be trimmed again on the present bias at tt and ss_hot, and the
model bench's relock, which carries the DAC's measured wake, read again after it.
