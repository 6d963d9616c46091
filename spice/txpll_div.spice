* txpll_div: divide-by-N feedback divider, N = 10 + ratio (r1 r0), TSPC transistors
*
* vdd vss  supply
* en       high runs; low stops the internal clock (no switching) and forces fb low
* rst      high holds the divider in reset (fb low); resynchronised to ck inside
* ck       CMOS clock from the divider's duty buffer, 500 to 650 MHz in use
* r0 r1    ratio, static while running: N = 10 + 2*r1 + r0 (13 for ratio 3)
* fb       CMOS output, rising once per N ck cycles; drives the PFD and the retiming flop
*
* Structure
* - ckg = NAND(ck, en), cki = NOT ckg: the only ck load is one NAND input.
* - sync: inverting TSPC flop on cki, rsb = NOT rst; R = NOT rsb.
* - prescaler /2/3: TSPC flops A and B (Q = value of the input stage's gate at ck rise):
*     A' = NOR(A, B & mx), B' = A | R, with mx = m | R.
*   /2 mode cycles 10 -> 01 -> 10; /3 mode 10 -> 01 -> 00 -> 10; reset holds 01.
*   A rises once per prescaler cycle and clocks the /5 counter (cc).
* - /5 counter, TSPC on cc: q0' = NOR(q1, q2), q1' = q0, q2' = q1;
*   states (q0 q1 q2) 000 100 110 011 001; reset to 000 (asynchronous, cc is low in reset).
* - swallow decode (kit static cells, updated once per prescaler cycle):
*     m = r1 & (r0 & q1 | q2) | r0 & q1 & q2
*   m is high in ratio of the 5 counter states (ratio 1: 011; 2: 011 001; 3: 110 011 001),
*   each of which then lasts 3 ck instead of 2: N = 10 + ratio.
* - fb = q2: high in states 011 and 001 (N = 12: 6 ck high, 6 low; N = 10: 4 high, 6 low).
* Release: the first ck rise that samples rst low is edge k; fb rises after edge k + 5
* (ratio 0 to 2) or k + 6 (ratio 3).
*
* Sizes: static inverters from the inverter delay table (tools/tables/inverter_tt.csv,
* wp = 2.2 wn, rows wn 0.5, 1 and 2); TSPC stages at 1 to 2 um, kept where a schematic bench
* at ss_hot (1.71 V, 125 C) divides a 900 MHz clock correctly. All L = 0.15 (speed).
* Gate loads below: table cgg = gm/(2 pi ft) at |VGS| 1.8 V, L 0.15, tt (nfet_01v8_tt.csv
* 0.86 fF/um, pfet_01v8_tt.csv 1.02 fF/um), so one inverter copy of the table's row wn 0.5 / 1 / 2
* (wp = 2.2 wn) is 1.6 / 3.1 / 6.2 fF; gate only, no junction or wire. Delays: inverter_tt.csv,
* linear between its fanout rows; schematic level, kit models.
* TSPC stage sizes are set by that bench: no table row. Inverters marked static use a row's widths
* only; no delay figure is needed for them.

.subckt txpll_div vdd vss en rst ck r0 r1 fb

* ---- enable and clock gate
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ enb = NOT en; static, slow: inverter row wn 0.5 (widths only)
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ inverter row wn 0.5
XMgpa ckg ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ckg = NAND(ck, en); ck input: this gate and gna only (about 3 fF; table cgg gives 2.0 fF of gate)
XMgpb ckg en vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ en side of the NAND, same as gpa
XMgna ckg ck gm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair at 2x the row wn 0.5 so the NAND pulls down like the inverter row (a stack rule, no delay figure)
XMgnb gm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series with gna
XMcip cki ckg vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ cki drives 12 clock gates (about 4 copies of itself): row wn 1, FO4 71 ps; table: the 12 gates are 8.5 um PMOS and 7.5 um NMOS, 15.1 fF by table cgg, 4.9 copies of the wn 1 row (3.1 fF): inverter_tt.csv, wn 1, about 85 ps (fanout 4 71.1, fanout 8 133.4 ps)
XMcin cki ckg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ row wn 1

* ---- reset synchroniser: inverting TSPC on cki, rsb = NOT rst at the last cki rise
XMsp1 s1a rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 data PMOS, slow input: small
XMsp2 sx cki s1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 clock PMOS, series with sp1
XMsn1 sx rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 1 data NMOS
XMsp3 sy cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 precharge
XMsn2 sy sx s2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 evaluate, 2 in series: 2x the row wn 0.5
XMsn3 s2a cki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 clock foot
XMsp4 rsb sy vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ stage 3 pull-up: row wn 0.5 inverter
XMsn4 rsb cki s3a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 3 clock NMOS, series: 2x row wn 0.5
XMsn5 s3a sy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 3 data NMOS
XMsn6 rsb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ standby: holds rsb low (reset) while cki is stopped; no fight, stage 3 is off then
XMrp r rsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ R = NOT rsb for the decode: row wn 0.5 (static, widths only)
XMrn r rsb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5
XMcp1 rc rsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ rc = NAND(rsb, en): counter reset, high in reset or standby
XMcp2 rc en vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ en side
XMcn1 rc rsb cn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, 2x row wn 0.5
XMcn2 cn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series with cn1
XMcrp rcb rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ rcb = NOT rc for the counter's PMOS reset: row wn 0.5 (static, widths only)
XMcrn rcb rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5

* ---- prescaler flop A: pa' = NOR(pa, pb & mx)
XMap1 a1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stage 1 pull-up, three PMOS in series (pa, pb||mx, cki): 2 um each to charge ax in half a 900 MHz cycle at ss_hot (set by that bench, no table row)
XMap2 a2 pb a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pb branch of the parallel pair
XMap3 a2 mx a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mx branch of the parallel pair
XMap4 ax cki a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stage 1 clock PMOS
XMan1 ax pa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 1 pull-down by pa: single device, row wn 0.5
XMan2 ax pb a3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down by pb & mx: series pair at 2x
XMan3 a3 mx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series with an2
XMap5 ay cki vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 precharge within the cki low half
XMan4 ay ax a4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 evaluate, critical path: 1.5 um
XMan5 a4 cki vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 clock foot
XMap6 pa ay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stage 3 pull-up: drives pa's loads (an1, ap1, inverter ia): about 6 fF (5.6 fF by table cgg: consistent)
XMan6 pa cki a5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 3 clock NMOS
XMan7 a5 ay vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 3 data NMOS
XMan8 pa enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ standby: holds pa low while cki is stopped
XMiap pab pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ pab = NOT pa: feeds B and the counter clock inverter, row wn 1; load 8.6 fF, 2.8 copies: inverter_tt.csv, wn 1, about 52 ps (fanout 2 40.3, fanout 4 71.1 ps)
XMian pab pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ row wn 1
XMccp cc pab vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ cc: counter clock, 12 clock gates (12.5 um of gate): row wn 2, FO2; table: 11.8 fF by table cgg, 1.9 copies of the wn 2 row (6.2 fF): inverter_tt.csv, wn 2, fanout 2: 38.7 ps
XMccn cc pab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ row wn 2

* ---- prescaler flop B: pb' = NAND(pab, rsb) = pa | R
XMbp1 b1 pab vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 1 pull-up: parallel pab || rsb, then the clock PMOS
XMbp2 b1 rsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reset branch
XMbp3 bx cki b1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 1 clock PMOS
XMbn1 bx pab b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 pull-down, series pair at 2x row wn 0.5
XMbn2 b2 rsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series with bn1
XMbp4 by cki vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 precharge, as flop A
XMbn3 by bx b3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 evaluate, as flop A
XMbn4 b3 cki vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 clock foot
XMbp5 pb by vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 3 pull-up: pb drives ap2 and an2 only
XMbn5 pb cki b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 3 clock NMOS
XMbn6 b4 by vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 3 data NMOS
XMbn7 pb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ standby: holds pb low while cki is stopped

* ---- /5 counter on cc; flop 0: q0' = NOR(q1, q2), raw output p0
XM0p1 o1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 1 pull-up, three in series (q1, q2, cc): counter runs at ck/2, 1.5 um (set by the bench, no table row)
XM0p2 o2 q2 o1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series
XM0p3 ox cc o2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 1 clock PMOS
XM0n1 ox q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel pull-down, row wn 0.5
XM0n2 ox q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel pull-down, row wn 0.5
XM0p4 oy cc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 precharge
XM0n3 oy ox o3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 evaluate, strong so oy falls before p0's pull-down acts (no glitch when p0 stays high)
XM0n4 o3 cc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 clock foot
XM0p5 p0 oy vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ stage 3 pull-up, row wn 0.5
XM0n5 p0 cc o4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 clock NMOS, weak against stage 2 (glitch margin)
XM0n6 o4 oy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 data NMOS
XM0n7 p0 rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset: q0 = 0 (cc low in reset: stage 3 off)
* flop 1: p1b' = NOT q0
XM1p1 t1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 data PMOS
XM1p2 tx cc t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 clock PMOS
XM1n1 tx p0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 1 data NMOS
XM1p3 ty cc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 precharge
XM1n2 ty tx t2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 evaluate, strong (glitch margin as flop 0)
XM1n3 t2 cc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 clock foot
XM1p4 p1b ty vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ stage 3 pull-up
XM1n4 p1b cc t3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 clock NMOS, weak
XM1n5 t3 ty vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 data NMOS
XM1p6 p1b rcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset: q1b = 1 (q1 = 0); stage 3 off in reset
XM1ip q1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ q1 = NOT p1b (static), row wn 0.5 (widths only)
XM1in q1 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5
* flop 2: p2' = NOT p1b = q1
XM2p1 u1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 data PMOS
XM2p2 ux cc u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1 clock PMOS
XM2n1 ux p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 1 data NMOS
XM2p3 uy cc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 2 precharge
XM2n2 uy ux u2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 evaluate, strong (glitch margin)
XM2n3 u2 cc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stage 2 clock foot
XM2p4 p2 uy vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ stage 3 pull-up
XM2n4 p2 cc u3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 clock NMOS, weak
XM2n5 u3 uy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stage 3 data NMOS
XM2n6 p2 rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset: q2 = 0
XM2ip q2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ q2b = NOT p2: drives the q2 and fb inverters (4.8 um of gate), row wn 1; 4.7 fF by table cgg, 1.5 copies: inverter_tt.csv, wn 1, about 33 ps (fanout 1 25.2, fanout 2 40.3 ps)
XM2in q2b p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ row wn 1
XM2jp q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ q2 (static) for flop 0 and the decode, row wn 0.5 (widths only)
XM2jn q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ row wn 0.5
XMfbp fb q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ fb driver: 10 to 20 fF of PFD and retiming flop, row wn 1; of that, the PFD's and retiming flop's gates are 3.7 fF by table cgg, the rest wire (not a table figure); 10 to 20 fF is 3.2 to 6.5 copies: inverter_tt.csv, wn 1, about 59 to 109 ps
XMfbn fb q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ row wn 1

* ---- swallow decode (kit static cells; changes once per prescaler cycle)
Xdu r0 q1 q2 vss vss vdd vdd du sky130_fd_sc_hd__a21o_1
Xdv r0 q1 q2 vss vss vdd vdd dv sky130_fd_sc_hd__and3_1
Xdm r1 du dv r vss vss vdd vdd mx sky130_fd_sc_hd__a211o_1
.ends txpll_div
