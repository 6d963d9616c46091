# The DAC reference held itself off, then rang

Seen (operating points and supply-ramp transients of txpll_bias alone, ib_dac into a copy of
the DAC's diode, tt, ss_hot and ff_cold): the first start-up pulled the reference's PMOS gate
pc down through a W=1 L=1 device, and the operating point settled with pc at 0.13 V, d at
vdd and no current in XRC at tt and ff_cold. Once that was mended, a 20 us ramp left g
swinging from 0.46 to 0.95 V at ff_cold.

Cause: pc is also the follower XMC2's drain. Pulled hard to ground it left XMC2 no drain
voltage, so g never rose and the start-up detector (XMSX2 on g) never let go. The ringing
came from two poles of the loop at similar frequencies: g, with XMOD's sixteen gates on
about 0.9 MOhm, and d, a high-impedance node with almost no capacitance.

Fix: the start-up pull goes through XMSL2, a copy of the core limited to about 2 uA, so pc
stays near vdd less a VSG and XMC2 can conduct. XCD (MIM 32x32 um, about 2 pF) on d makes d
the dominant pole: 0.3 pF still rang, 1 pF settled, 2 pF is used. The reference now settles
to 95% within 3.0, 4.5 and 2.2 us of a supply ramp at tt, ss_hot and ff_cold, with en high or
low, and g holds to 1 uV over the last 5 us.
