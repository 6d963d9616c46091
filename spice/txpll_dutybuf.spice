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
.subckt txpll_dutybuf vdd vss en ib inp inn out
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ib diode, 5 uA; l=1 for matching between the four instances
XMPM nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy of ib into the NMOS diode
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS diode, unit of the tail mirror
XMNT tl nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ tail 16x = 80 uA: slews the 5 fF MB node at 16 V/ns, well inside a 1.67 ns period
XM1 a inp tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair: minimum length, small (about 3 fF) so the ring tap is lightly loaded
XM2 y inn tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair, same as XM1
XMA a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MA: diode, eq. 9 reference
XMB y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MB: equal to MA by eq. 9 (same device type)
XMI1P z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ first inverter PMOS: 1.5 (not 2) sets s1/s2 at 50.6% so the XOR pulses come out 50.0% at clk_out (tt run d1)
XMI1N z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first inverter NMOS
XMI2P out z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output inverter, 2:1 for equal edges into the half adder (~6 fF)
XMI2N out z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output inverter NMOS
XMSN nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: tail mirror gate to vss
XMSY y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: MB drain to vdd, so out is high; a pull-down here would draw current from vdd through the input pair (inputs sit at vdd in standby)
XMSA a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standby: MA/MB gate to vdd, no node left floating
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en inverter
.ends txpll_dutybuf
