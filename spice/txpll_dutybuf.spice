* txpll_dutybuf: differential to CMOS with 50% duty.
* After the 50% duty cycle buffer of "A dual-band CMOS voltage-controlled oscillator of an
* arithmetic functionality with a 50% duty cycle buffer", fig. 3, eq. 5-9: an NMOS pair
* into the PMOS pair MA (diode) and MB (mirror); by eq. 9 with MA and MB of one type,
* (W/L)MA = (W/L)MB, so MB's drain rests at MA's drain voltage when the inputs cross and
* the output edge sits at the crossing. Two inverters follow; the first is sized so the
* half adder sees the duty that gives equal XOR pulses (see XMI1P).
* Ports: vdd vss en ib inp inn out
*   ib: this instance's PMOS diode from vdd; the four instances share one ib net sunk by
*   the bias (20 uA in all, 5 uA each). out follows inp-inn.
*   en low: tail off, MA's and MB's drains pulled to vdd, out high (no static current).
* Junction areas: ad = as = W x 0.29 um (all fingers), pd = ps = nf x 2 (W/nf + 0.29 um).
* Gate loads in the comments: table cgg = gm/(2 pi ft) at |VGS| 1.8 V, L 0.15, tt (nfet_01v8_tt.csv
* 0.86 fF/um, pfet_01v8_tt.csv 1.02 fF/um), so one inverter copy of the table's row wn 0.5 / 1 / 2
* (wp = 2.2 wn) is 1.6 / 3.1 / 6.2 fF; gate only, no junction or wire. Delays: inverter_tt.csv,
* linear between its fanout rows; schematic level, kit models.
.subckt txpll_dutybuf vdd vss en ib inp inn out
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ib diode, 5 uA; l=1 for matching between the four instances; 2.5 uA/um: pfet_01v8_tt.csv, L 1.0, gm/ID 7.1, VSG 1.21 V
XMPM nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy of ib into the NMOS diode; a ratio, no table basis
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS diode, unit of the tail mirror; nfet_01v8_tt.csv, L 0.5: gm/ID 12 at 5.15 uA/um, so W = 5 / 5.15 = 0.97, ~1 for 5 uA
XMNT tl nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ tail 16x = 80 uA: slews the 5 fF MB node at 16 V/ns, well inside a 1.67 ns period; a ratio to XMNB, so 5 uA/um, gm/ID 12 as XMNB; the 80 uA is set by the slew, not a table row
XM1 a inp tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair: minimum length, small (about 3 fF) so the ring tap is lightly loaded; table: 40 uA a side at the crossing is 20 uA/um, nfet_01v8_tt.csv, L 0.15: gm/ID 10.4, ft 45 GHz, so cgg = gm/(2 pi ft) = 0.74 fF/um, 1.5 fF for W 2 (the 3 fF is not a table figure)
XM2 y inn tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair, same as XM1
XMA a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MA: diode, eq. 9 reference; W not from a table row (20 uA/um at the crossing: pfet_01v8_tt.csv, L 0.15, VSG 1.0 V, gm/ID 5.1)
XMB y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MB: equal to MA by eq. 9 (same device type); a ratio, no table basis
XMI1P z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ first inverter PMOS: 1.5 (not 2) sets s1/s2 at 50.6% so the XOR pulses come out 50.0% at clk_out (tt run d1); set by simulation, no table row
XMI1N z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first inverter NMOS
XMI2P out z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output inverter, 2:1 for equal edges into the half adder (~6 fF); the inverter tables balance edges at wp = 2.2 wn, not 2:1; ~6 fF is about 2 copies of the wn 1 row (3.1 fF): inverter_tt.csv, wn 1, fanout 2: 40.3 ps (the half adder's gates alone: 3.3 fF by table cgg; the rest is pass-gate junction and wire, not in the tables)
XMI2N out z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output inverter NMOS
XMSN nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: tail mirror gate to vss; a switch, no table basis
XMSY y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: MB drain to vdd, so out is high; a pull-down here would draw current from vdd through the input pair (inputs sit at vdd in standby); a switch, no table basis
XMSA a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: MA/MB gate to vdd, no node left floating; a switch, no table basis
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en inverter; static signal, no delay row used
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en inverter
.ends txpll_dutybuf
