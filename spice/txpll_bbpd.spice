* txpll_bbpd: retiming flop (early/late sign) with a resync on ref's falling edge
*
* vdd vss  supply
* ref      reference, 50 MHz CMOS: decides on its rising edge, resyncs on its falling edge
* fb       divider output, CMOS
* sign     high when fb was late (fb still low at ref's rising edge); changes on ref's
*          falling edge and holds for the next whole ref period
*
* f1: inverting TSPC flop, D = fb, clock = ref: q1 = NOT fb at ref's rise = 1 when late.
* f2: inverting TSPC flop, D = q1b, clock = refb (ref's fall): q2 = q1, then two inverters.
* f1 has half a ref period (10 ns) to settle before f2 samples it.
* Sizes: inverters from the delay table (tools/tables/inverter_tt.csv, wp = 2.2 wn). In f1,
* a strong stage 2 (a5, a6) against a weak data NMOS (a3) moves the flip point towards zero
* skew (it sits where ax falls just as ay is discharged). L = 0.15.
* Gate loads below: table cgg = gm/(2 pi ft) at |VGS| 1.8 V, L 0.15, tt (nfet_01v8_tt.csv
* 0.86 fF/um, pfet_01v8_tt.csv 1.02 fF/um), so one inverter copy of the table's row wn 0.5 / 1 / 2
* (wp = 2.2 wn) is 1.6 / 3.1 / 6.2 fF; gate only, no junction or wire. Delays: inverter_tt.csv,
* linear between its fanout rows; schematic level, kit models.
* TSPC stage sizes (data, clock, evaluate devices) are set by simulation: no table row.

.subckt txpll_bbpd vdd vss ref fb sign

* ---- f1: decision flop on ref's rising edge
XMa1 aa fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 data PMOS
XMa2 ax ref aa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 clock PMOS
XMa3 ax fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stage 1 data NMOS at the kit's least width: slow ax fall, flip point nearer zero (a kit limit, no table basis)
XMa4 ay ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 precharge
XMa5 ay ax ab vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stage 2 evaluate: 2 um so ay discharges fast after ref's rise (flip point)
XMa6 ab ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stage 2 clock foot, as a5
XMa7 q1 ay vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ stage 3 pull-up, row wn 0.5; q1 drives one wn 0.5 copy (1.6 fF): inverter_tt.csv, wn 0.5, fanout 1: 27.0 ps
XMa8 q1 ref ac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 3 clock NMOS
XMa9 ac ay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 3 data NMOS
XMa10 q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ q1b = NOT q1, row wn 0.5; load 1.4 fF, about 1 copy: inverter_tt.csv, wn 0.5, fanout 1: 27.0 ps
XMa11 q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5
XMc1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ refb for f2, row wn 0.5 (FO2 43 ps); table: refb's load is 3.8 fF, 2.4 copies of the row wn 0.5, so about 50 ps (inverter_tt.csv, wn 0.5: fanout 2 43.0, fanout 4 75.6 ps)
XMc2 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5

* ---- f2: resync flop on ref's falling edge
XMb1 ba q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 data PMOS
XMb2 bx refb ba vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 clock PMOS
XMb3 bx q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 1 data NMOS
XMb4 by refb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 precharge
XMb5 by bx bb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 evaluate, strong so by falls before q2's pull-down acts (no glitch when q2 stays high)
XMb6 bb refb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 clock foot
XMb7 q2 by vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ stage 3 pull-up
XMb8 q2 refb bc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 clock NMOS, weak (glitch margin)
XMb9 bc by vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 data NMOS
XMb10 q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ static output pair, row wn 0.5; drives the wn 1 sign inverter, 2 copies: inverter_tt.csv, wn 0.5, fanout 2: 43.0 ps
XMb11 q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5
XMb12 sign q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ sign drives a logic flop input and wire, row wn 1; that load is outside this cell and not quantified here, so no fanout row is cited
XMb13 sign q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ row wn 1
.ends txpll_bbpd
