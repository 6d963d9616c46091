* ------------------------------------------------------------------------------
* txpll_pfd.spice: tri-state phase-frequency detector
* ------------------------------------------------------------------------------

.subckt txpll_pfd vdd vss pen ref fb up dn

* ---- up side, clocked by ref ----
* Each side is a D = 1 flop of two dynamic nodes. p is armed while the clock is low, z
* discharges on the clock's rise, and the output is NOT z. A reset while the clock is
* still high leaves p empty until the clock falls, so no second pulse follows. The clock
* device sits next to p: with the reset device there, the node between them charged to vdd
* while the clock was low and shared that charge into the empty p when the reset ended,
* enough at ff_cold to fire a second pulse pair about 320 ps after the reset.
XMu1 ua rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no arming while rst is high
XMu2 pu ref ua vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arms pu while ref is low
XMu3 pu rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ empties pu on reset, sets the reset pulse
XMu4 zu ref ub vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ discharges zu on ref's rise
XMu5 ub pu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMu6 zu pu vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ recharges zu on reset, sets the reset pulse
XMu7 zu up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, holds zu for 20 ns at 125 C, long L to stay weak against u4 and u5
XMu8 up zu vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ up into the pump switch and u7, 12.4 fF: inverter_tt.csv, wn 1, fanout 4: 71.1 ps
XMu9 up zu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- dn side, clocked by fb ----
* a copy of the up side, so both edges see the same path
XMd1 da rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 pd fb da vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 pd rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd4 zd fb db vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd5 db pd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd6 zd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMd7 zd dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd8 dn zd vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMd9 dn zd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reset ----
* One OAI21 gives rst = NOT((zu + zd) & pen) = up & dn | NOT pen. The reset pulse is the
* loop through the OAI, p, z and the output inverter, 80 to 150 ps at tt, and u3, u6, r1
* and r2 set its width. No delay stage is added, because one inverter pair made the pulse
* too long.
XMr1 rst zu rc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS pair, 4 um each, set by the reset pulse runs
XMr2 rc zd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr3 rst pen vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ pen low holds both flops in reset
XMr4 rst zu rd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ zu || zd, series with pen
XMr5 rst zd rd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr6 rd pen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pen foot
.ends txpll_pfd
