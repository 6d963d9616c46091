* txpll_pfd: tri-state phase-frequency detector, dynamic resettable flops
*
* vdd vss  supply
* pen      high lets the PFD run; low holds both flops in reset (up = dn = 0)
* ref      reference, 50 MHz CMOS
* fb       divider output, CMOS
* up       high from ref's rising edge to the reset (speeds the ring: fb late)
* dn       high from fb's rising edge to the reset (slows the ring)
*
* Each side is a D = 1 flop of two dynamic nodes: p (armed, charged while the clock
* input is low and rst low) and z (discharged by the clock's rising edge while armed):
* out = NOT z. rst = NOT((zu + zd) & pen) = up & dn | NOT pen (one OAI21): it empties p,
* which recharges z, so both outputs fall; a reset while the clock is still high leaves p
* empty until the clock falls, so no second pulse. The reset pulse (up and dn both high
* at zero skew) is the loop OAI -> p -> z -> output inverter; that loop is the reset
* path's delay (no added delay stage: with one inverter pair it was too long), and its
* sizes (u3, u6, r1, r2) set the width.
* Sizes: inverters from the delay table (tools/tables/inverter_tt.csv, wp = 2.2 wn); the
* reset loop's devices for a reset pulse in 80 to 150 ps at tt. L = 0.15 except the keepers.
* Gate loads below: table cgg = gm/(2 pi ft) at |VGS| 1.8 V, L 0.15, tt (nfet_01v8_tt.csv
* 0.86 fF/um, pfet_01v8_tt.csv 1.02 fF/um), so one inverter copy of the table's row wn 0.5 / 1 / 2
* (wp = 2.2 wn) is 1.6 / 3.1 / 6.2 fF; gate only, no junction or wire. Delays: inverter_tt.csv,
* linear between its fanout rows; schematic level, kit models.
* The reset loop's sizes and the keepers are set by simulation: no table row.

.subckt txpll_pfd vdd vss pen ref fb up dn

* ---- up side (clock ref)
XMu1 ua ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arms pu while ref is low; ref input: u1 and u4 (about 3 fF; table cgg gives 2.3 fF of gate)
XMu2 pu rst ua vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series: no arming while rst is high
XMu3 pu rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ empties pu on reset: 1.5 um, part of the reset pulse (set by simulation)
XMu4 zu ref ub vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ discharges zu on ref's rising edge: series pair, 1.5 um against the 2.2 um u6 load (a ratio, no table row)
XMu5 ub pu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series, enabled by the armed pu
XMu6 zu pu vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ recharges zu when pu is emptied: 2.2 um, part of the reset pulse (set by simulation)
XMu7 zu up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper: holds zu high between edges (20 ns at 125 C); long L, weak against u4/u5; W 0.42 the kit's least, no table basis
XMu8 up zu vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ output: pump switch (about 10 fF, not a table figure) plus keeper u7's gate (2.4 fF by pfet_01v8_tt.csv L 1.0 cgg; the OAI inputs are zu and zd, not up), row wn 1: 12.4 fF is 4 copies, inverter_tt.csv, wn 1, fanout 4: 71.1 ps
XMu9 up zu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ row wn 1

* ---- dn side (clock fb), a copy of the up side so that both edges see the same path
XMd1 da fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as u1
XMd2 pd rst da vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as u2
XMd3 pd rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as u3
XMd4 zd fb db vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as u4
XMd5 db pd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as u5
XMd6 zd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ as u6
XMd7 zd dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as u7
XMd8 dn zd vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ as u8
XMd9 dn zd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as u9

* ---- reset: rst = NOT((zu + zd) & pen), driving u2 u3 d2 d3 directly
XMr1 rst zu rc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ OAI21 series PMOS pair zu, zd: 4 um each, rst drives 5 um of gate (u2 u3 d2 d3; 4.6 fF by table cgg); set by simulation for the reset pulse, no table row
XMr2 rc zd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series with r1
XMr3 rst pen vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ pen low pulls rst high: held in reset; static, no delay row used
XMr4 rst zu rd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ zu || zd, series with pen: 2x row wn 0.5 (a stack rule, no delay figure)
XMr5 rst zd rd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel with r4
XMr6 rd pen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pen foot
.ends txpll_pfd
