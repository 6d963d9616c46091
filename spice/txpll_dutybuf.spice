* ------------------------------------------------------------------------------
* txpll_dutybuf.spice: differential to CMOS with 50% duty
* ------------------------------------------------------------------------------
.subckt txpll_dutybuf vdd vss en ib inp inn out

* ---- bias ----
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA of the shared ib, L=1 to match the four buffers: pfet_01v8_tt.csv, L 1.0, 2.5 uA/um
XMPM nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of ib
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail mirror unit: 2.5 uA/um, nfet_01v8_tt.csv, L 0.5, gm/ID 14.5; half the density of W=1 for a lower VDSAT at the ring's common mode
XMNT tl nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  $ tail 16x, 80 uA slews the 5 fF MB node at 16 V/ns

* ---- input pair and PMOS pair ----
* After the 50% duty cycle buffer of "A dual-band CMOS voltage-controlled oscillator of an
* arithmetic functionality with a 50% duty cycle buffer" (fig. 3, eq. 5-9). MB equals MA
* (eq. 9), so MB's drain rests at MA's drain voltage when the inputs cross, and the output
* edge sits at the crossing.
XM1 a inp tl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ input pair on the ring's common mode, 0.96 V at ss, 1.71 V, -40 C, band 31: 5 uA/um, nfet_01v8_lvt_ss_cold.csv, L 0.15, VGS 0.75 V
XM2 y inn tl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMA a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MA, diode
XMB y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ MB, mirror

* ---- output inverters ----
XMI1P z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5, not 2: s1 and s2 at 50.6% give 50.0% XOR pulses at clk_out (tt run d1)
XMI1N z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P out z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 into about 6 fF of half adder: inverter_tt.csv, wn 1, fanout 2: 40.3 ps
XMI2N out z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- standby, tail off and out high ----
XMSN nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tail mirror gate to vss
XMSY y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ MB drain to vdd, since a pull-down would draw current through the input pair
XMSA a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ MA and MB gate to vdd
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends txpll_dutybuf
