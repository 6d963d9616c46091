# txpll blocks: ports, levels and currents

The conventions every cell in `spice/` keeps, so that the blocks join without glue. The
block list and budgets are the architecture's (Blocks, Budgets); this page fixes what the
plan leaves open: current directions, nominal values and which tap drives what.

## Supply and levels

- vdd is 1.8 V nominal (1.71 V at ss_hot, 1.89 V at ff_cold); vss is 0 V. Every digital
  port is a CMOS level, high = vdd. Digital inputs of analog blocks are driven by a kit
  `sky130_fd_sc_hd__buf_2` standing for the logic's output (the loop deck) or for a bench's
  setting (block benches).
- Devices: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (and `_lvt` where a reason
  is given), `sky130_fd_pr__res_high_po_0p35` (or another kit poly resistor),
  `sky130_fd_pr__cap_mim_m3_1`. Every MOSFET gives `ad as pd ps` (junction areas), computed
  as ad = as = W x 0.29 um and pd = ps = 2 (W + 0.29 um) for a single finger, per finger with
  `nf`.
- Wire loads are plain capacitors (estimates of parasitics, not devices) only at the levels above (txpll_osc,
  txpll_core), named `Cw_...`, with the estimated wire length in the comment
  (0.1 fF/um on metal 1 and 2 as the estimate).

## Currents

| net | from | to | nominal at tt | meaning |
|---|---|---|---|---|
| itail | txpll_dac (i_band + i_code), txpll_pump (i_prop), txpll_bias ib_ring | txpll_ring | about 100 uA for a 600 MHz ring | sourced by PMOS outputs into the ring's diode-connected NMOS (`itail` sits about 0.6 to 1.0 V above vss: the PMOS outputs need that headroom); each stage's tail mirrors it |
| ib_dac | txpll_dac | txpll_bias | 8.8 uA | sunk by the bias's NMOS output from a PMOS diode in the DAC; stays on in standby; falls about 1.8% per 10 C against the ring's own drift |
| ib_pump | txpll_pump (its port `ib`) | txpll_bias | 10 uA | sunk by the bias from a PMOS diode in the pump; the pump's ports are therefore `vdd vss en ib ip_ref up dn vref itail`, one more than the architecture's Blocks table lists |
| ib_buf | the four txpll_dutybuf | txpll_bias | 20 uA | sunk by the bias from the four dutybufs' PMOS diodes in parallel (one net, 5 uA each) |
| ib_ring | txpll_bias | itail | 4 uA | a floor current sourced into itail, so the ring starts at any code; off in standby |
| ip_ref | txpll_dac | txpll_pump | k x (i_band + i_code), k about 1/16 | sourced by the DAC into an NMOS diode in the pump: the pump's reference, a fixed fraction of the DAC's tail current (R9) |
| vref | txpll_bias | txpll_pump | 0.62 V | the pump resistor's rest point |

## Taps of the ring

The ring's four differential outputs are o1..o4 (p and n). Every stage output carries one
txpll_dutybuf input pair, so the four stages are loaded alike (R5):

- stage 1 -> dutybuf S1 -> half adder input s1;
- stage 3 -> dutybuf S2 -> half adder input s2 (90 degrees after s1: four stages of 45 degrees);
- stage 2 -> dutybuf -> divider clock `ckdiv`;
- stage 4 -> identical dutybuf, its output loaded like `ckdiv` (the dummy).

## Digital polarity

- `en` high runs a block; low powers it down (standby). `pen` high lets the PFD run; low
  holds it in reset. `rst` (div_rst) high holds the divider in reset.
- `up` high speeds the ring (fb late), `dn` high slows it.
- `sign` high means the PFD's up led its dn in the last pair (fb late): the logic raises the
  code. `valid` high means sign holds a decision made since pen last rose; the logic moves the
  code only on a valid sign. Both change on ref's falling edge.
- band[4:0] and code[10:0] are binary, bit 0 the least; a higher value runs the ring faster.
- r1 r0 = ratio: N = 10 + ratio.

## Levels above (included by decks, never listed as cells)

- `txpll_osc vdd vss en itail ib_buf xo ao ckdiv`: ring, the four dutybufs, half adder,
  divider clock (from the stage-2 dutybuf) and the wire loads between them.
- `txpll_core vdd vss en pen div_rst ref r0 r1 band0..band4 code0..code10 clk_out strobe fb
  sign valid`: bias, DAC, pump, osc, divider, PFD, retiming flop and the two output buffers with
  50 fF each.
