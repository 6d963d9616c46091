* ------------------------------------------------------------------------------
* txpll_outbuf.spice: tapered clock driver into 50 fF
* ------------------------------------------------------------------------------
.subckt txpll_outbuf vdd vss en in out

* ---- gate, out = in AND en ----
XMAN1 n1 in na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ in on top, the fast input
XMAN2 na en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ en at the bottom, static
XMAP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 2.25 lengthens clk_out's high pulses by about 0.5% at ff_cold, whose XOR rises slower than it falls (design note "duty: XOR edges too slow at ff_cold")
XMAP2 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ---- taper ----
* about a fanout-2 taper: inverter_tt.csv, wn 2, fanout 2: 38.7 ps
XMI2N n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI2P n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI3N n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ about 2.3x
XMI3P n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
* last stage, 10-90% edges of 55 ps rise and 40 ps fall into 50 fF at tt (osc bench run d1)
XMI4N out n3 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ about 450 ohm: nfet_01v8_tt.csv, L 0.15, VGS 1.8 V (426 uA/um). One finger, because 3.5 um fingers at l=0.15 fail the kit's model check at ff_cold
XMI4P out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=5 ad=4.06 as=4.06 pd=30.9 ps=30.9  $ about 675 ohm, the slower rise: pfet_01v8_tt.csv, L 0.15, VSG 1.8 V (143 uA/um)
.ends txpll_outbuf
