# Standby power and its split

In standby the analog top draws 68.75 uW at tt and the logic 9.31 uW, 78.07 uW in all
against the specification's 100 uW (standby bench, signoff sim of 6db1b9f, schematic, logic
from the kit's tt Liberty). The bench holds the core as the logic holds it (en and pen low,
div_rst high, band and code zero, each through a kit buffer), runs ref at 50 MHz, and reads
each block's supply on its own source, averaged over four reference cycles.

The blocks at tt draw the following.

| block | uW | what draws it |
|---|---|---|
| txpll_dac | 48.34 | code units into their dump, XMD, XMLB and XMLC (below) |
| txpll_bias | 17.39 | XMP1 to XMP4 at 2.0 uA each, the DAC reference's two branches (XMPC1, XMPC2, 0.65 uA each), XMPI and the start-up switches (9.66 uA) |
| txpll_bbpd | 2.94 | its resync flops on ref's fall, which run with pen low |
| the other six | 0.09 | leakage |
| logic | 9.31 | three clock-gate latches 3.98, the clock root 4.24, ref's inverter for the fall gate 1.09, leakage 0.005 |

The reference's own kit buffer, which charges the core's ref input, draws 2.72 uW more and
is left out, because it stands outside the IP.

## The DAC's share

The DAC is the largest share. The currents below are the operating point of the bench's deck
at tt (design-time op with device currents saved, schematic).

| branch | devices | uA | uW |
|---|---|---|---|
| code units, all steered to the code dump at code 0 | XMC0 to XMC10 into XMDC | 10.52 | 18.9 |
| DAC reference diode, fed by the bias's ib_dac | XMD | 8.76 | 15.8 |
| dump and cascode bias copies | XMLB, XMLC | 6.92 | 12.5 |
| code gates' bias | XMCR, XMCD | 0.65 | 1.2 |

Only XMD and the bias core are the plan's standby share (27 uW). The code units, the dump
copy and the cascode copy (17.4 uA, 31.4 uW) stay on because ena cuts the band dump and the
ip_ref dump but not the code dump. That is the open dac-standby item, and the row is met
without it being mended. A design-time run on a copy of the DAC with an NMOS switch (W 2,
L 0.15) on ena under XMDC read the DAC at 23.2 uW in standby at tt, and the analog top at
about 43 uW; that copy's wake (the dac bench's wake_error_lsb) was not run, and the DAC is
unchanged.

## Clock gates

The logic at 29659ff, before its clock gates, had no STANDBY state. Read in RESET by the
bench's own scripts with the state check set aside, its 52 flops on the ungated 50 MHz clock
drew 107.0 uW and the clock root 18.2 uW, 125.2 uW in all. That is the design review's R8
case, larger than its estimate because every register was counted. With the register block,
the core and the fall flops behind kit clock gates (the RTL of 0137cdf), none of the 170
flops draws more than leakage in standby, and the three gate latches, the root buffer and
ref's inverter are all that switch. One kit clock buffer (clkbuf_4) on ref stands for the
clock tree's root, since the mapped netlist has no tree of its own.

The Liberty figure for a gate latch is on the high side. A transistor run of one dlclkp_1
from the kit's SPICE, GATE low and CLK at 50 MHz through a kit buffer, drew 0.64 uW at tt
(design-time ngspice deck) against the 1.33 uW that OpenSTA reads from the tt Liberty.

## Other corners

The row is set at tt alone. For reference, the same bench read 67.87 uW at ss_hot, 99.64 at
ff_cold, 63.43 at ss_cold and 106.0 at ff_hot_low (signoff sim of 6db1b9f, schematic; the
last two from the crossings configuration). At ff_cold the DAC draws 66.9 uW; at ff_hot_low
the leakage of the other blocks rises to 24.8 uW and the logic's leakage to 7.2 uW (the kit's
ff 100 C, 1.65 V Liberty, the nearest it has).
