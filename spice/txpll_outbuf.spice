* txpll_outbuf: tapered inverter chain into the serializer's 50 fF; out = in AND en.
* Ports: vdd vss en in out. en low holds out low.
* Taper: NAND2 (gate) then inverters 1.5, 3.5, 7 um NMOS with 2:1 PMOS; the last stage
* gives 10-90% edges of 55 ps rise and 40 ps fall into 50 fF at tt (osc bench run d1).
* The NAND's PMOS (2.5) is set so the chain adds no duty error (clk_out 50.0% at tt).
* Table check: by table cgg (nfet 0.86, pfet 1.02 fF/um at |VGS| 1.8 V, L 0.15, tt) the stage inputs
* are 4.3, 4.3, 10.2 and 20.3 fF, so each stage drives about 1, 2.4, 2.0 and 2.5 copies of itself
* (the last into 50 fF): a fanout-2 taper; inverter_tt.csv, wn 2, fanout 2: 38.7 ps. The tables
* balance edges at wp = 2.2 wn; this chain uses 2:1, trimmed by simulation.
* Junction areas: ad = as = W x 0.29 um (all fingers), pd = ps = nf x 2 (W/nf + 0.29 um).
.subckt txpll_outbuf vdd vss en in out
XMAN1 n1 in na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate NAND, in on top (the fast input)
XMAN2 na en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate NAND, en (static) at the bottom
XMAP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ NAND pull-up: 2.5 balances the chain's rise and fall delays; set by simulation, no table row
XMAP2 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ NAND pull-up for en
XMI2N n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ taper stage 2
XMI2P n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ taper stage 2, 2:1
XMI3N n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ taper stage 3, about 2.3x (a taper ratio, see the header)
XMI3P n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16  $ taper stage 3, 2:1
XMI4N out n3 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ last stage: about 450 ohm for 40-60 ps into 50 fF; one finger: 3.5 um fingers at l=0.15 fail the kit's model check at ff_cold (a kit model limit); table: nfet_01v8_tt.csv, L 0.15, VGS 1.8 V, VDS 0.9 V: 426 uA/um, 2.98 mA for 7 um, 3 vdd / (4 ID) = 453 ohm, 2.2 R C = 50 ps into 50 fF: consistent
XMI4P out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=5 ad=4.06 as=4.06 pd=30.9 ps=30.9  $ last stage, 2:1; table: pfet_01v8_tt.csv, L 0.15, VSG 1.8 V: 143 uA/um, 2.0 mA for 14 um, 3 vdd / (4 ID) = 675 ohm, which fits the slower rise (55 against 40 ps)
.ends txpll_outbuf
