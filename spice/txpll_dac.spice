* txpll_dac: PMOS current DAC sourcing the ring's tail current into itail.
* Ports: vdd vss en ib band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
*        code6 code7 code8 code9 code10 itail ip_ref
*   ib      10 uA sunk by txpll_bias from the PMOS diode XMD (on in standby)
*   itail   i_base + i_band + i_code, sourced (PMOS drains) into the ring's NMOS diode
*   ip_ref  k x (i_base + i_band + i_code[10:9]), k = 1/16, sourced into the pump's NMOS diode
*           (the code bits below 9 are left out of ip_ref: at most 1/8 of the code span,
*           under 1.5% of the tail current)
* Currents at tt (bias ib = 9.9 uA, into an nfet W=4 L=0.5 diode): band step Ib = 3.85 uA;
*   i_base = 16 Ib = 61.6 uA; i_band = band x Ib; i_code = code x 3.77 nA (full scale 2.0 Ib);
*   about 61.6 to 188 uA over band 0 code 0 .. band 31 code 2047 at tt (before the base was
*   doubled: 30.7 to 157 uA at tt, 32.8 to 165 at ss_hot, 31.2 to 161 at ff_cold, measured).
*   ip_ref/i_dac = 1/15.6 at tt, 1/20.6 at ss_hot, 1/13.4 at ff_cold (measured, base of 8).
* Filter: the diode's gate reaches the mirror gate gp through XRF and XCF (pole about 100 kHz),
*   so the diode's and the bias's noise is not multiplied onto the tail; gp stays charged in
*   standby (ib keeps flowing); en low turns every output switch off instead.
* Code mirror: a 1/16 band unit feeds an NMOS 1:1 mirror into the code diode XMCD (64 code units),
*   whose gate gc drives the binary code array; its own gate capacitance (about 25 pF of unit
*   gates) filters gc well below 100 kHz. It stays on in standby for the same reason as gp.
* Switches: PMOS in each output's drain, gate = NAND(bit, en) from a kit nand2_1 (low = on);
*   band and code units are steered: with the bit low, an NMOS switch sends the unit's current to
*   a dump diode (the DAC draws its full scale, about 190 uA at tt, whenever en is high).
.subckt txpll_dac vdd vss en ib band0 band1 band2 band3 band4 code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 code10 itail ip_ref

* ---- reference and its filter ----
* XMD diode W=9 L=2 (band unit W=3 is 1/3 of it; the units sit at Vsd ~ 1 V against the
* diode's 0.7 V, so CLM makes a unit 3.8 uA at tt, measured): 10 uA at |Vov| ~ 0.25 V (strong inversion, low current noise per uA); L=2 for matching
* (no L 2 rows in the tables; at the same current per square, 2.2 uA/um, pfet_01v8_tt.csv, L 1.0
* gives gm/ID 7.5 at VSG 1.19 V: strong inversion, and 2/(gm/ID) = 0.27 V fits the |Vov| above)
XMD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=1
* XRF xhigh poly 200 kOhm (w=0.35, l=27), XCF MIM 63x63 um = 8.0 pF to vdd (2.01 fF/um2 measured): pole 1/(2 pi R C) ~ 100 kHz
XRF ib gp vss sky130_fd_pr__res_xhigh_po_0p35 l=27
XCF gp vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* ---- output switch drives: NAND(bit, en), low = on ----
* enb drives the base and ip_ref base switches (low = on while en is high)
XIEN en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
XNB0 band0 en vss vss vdd vdd sb0 sky130_fd_sc_hd__nand2_1
XNB1 band1 en vss vss vdd vdd sb1 sky130_fd_sc_hd__nand2_1
XNB2 band2 en vss vss vdd vdd sb2 sky130_fd_sc_hd__nand2_1
XNB3 band3 en vss vss vdd vdd sb3 sky130_fd_sc_hd__nand2_1
XNB4 band4 en vss vss vdd vdd sb4 sky130_fd_sc_hd__nand2_1
XNC0 code0 en vss vss vdd vdd sc0 sky130_fd_sc_hd__nand2_1
XNC1 code1 en vss vss vdd vdd sc1 sky130_fd_sc_hd__nand2_1
XNC2 code2 en vss vss vdd vdd sc2 sky130_fd_sc_hd__nand2_1
XNC3 code3 en vss vss vdd vdd sc3 sky130_fd_sc_hd__nand2_1
XNC4 code4 en vss vss vdd vdd sc4 sky130_fd_sc_hd__nand2_1
XNC5 code5 en vss vss vdd vdd sc5 sky130_fd_sc_hd__nand2_1
XNC6 code6 en vss vss vdd vdd sc6 sky130_fd_sc_hd__nand2_1
XNC7 code7 en vss vss vdd vdd sc7 sky130_fd_sc_hd__nand2_1
XNC8 code8 en vss vss vdd vdd sc8 sky130_fd_sc_hd__nand2_1
XNC9 code9 en vss vss vdd vdd sc9 sky130_fd_sc_hd__nand2_1
XNC10 code10 en vss vss vdd vdd sc10 sky130_fd_sc_hd__nand2_1

* ---- steering: a unit whose bit is low sends its current to dump instead of itail, so every
* unit keeps its drain near the same voltage and its charge off the filtered gates gp and gc
* when bits change (a switched-off unit's drain would rise to vdd and kick the gate, which
* recovers only with the filter's 1.6 us). The dump switch is an NMOS (gate 1.8 V over a drain
* near 0.8 V: on, as wide as the PMOS switch) driven by NOR(bit, enb): on only while en is high
* and the bit is low; in standby both switches are off.
XOB0 band0 enb vss vss vdd vdd db0 sky130_fd_sc_hd__nor2_1
XOB1 band1 enb vss vss vdd vdd db1 sky130_fd_sc_hd__nor2_1
XOB2 band2 enb vss vss vdd vdd db2 sky130_fd_sc_hd__nor2_1
XOB3 band3 enb vss vss vdd vdd db3 sky130_fd_sc_hd__nor2_1
XOB4 band4 enb vss vss vdd vdd db4 sky130_fd_sc_hd__nor2_1
XOC0 code0 enb vss vss vdd vdd dc0 sky130_fd_sc_hd__nor2_1
XOC1 code1 enb vss vss vdd vdd dc1 sky130_fd_sc_hd__nor2_1
XOC2 code2 enb vss vss vdd vdd dc2 sky130_fd_sc_hd__nor2_1
XOC3 code3 enb vss vss vdd vdd dc3 sky130_fd_sc_hd__nor2_1
XOC4 code4 enb vss vss vdd vdd dc4 sky130_fd_sc_hd__nor2_1
XOC5 code5 enb vss vss vdd vdd dc5 sky130_fd_sc_hd__nor2_1
XOC6 code6 enb vss vss vdd vdd dc6 sky130_fd_sc_hd__nor2_1
XOC7 code7 enb vss vss vdd vdd dc7 sky130_fd_sc_hd__nor2_1
XOC8 code8 enb vss vss vdd vdd dc8 sky130_fd_sc_hd__nor2_1
XOC9 code9 enb vss vss vdd vdd dc9 sky130_fd_sc_hd__nor2_1
XOC10 code10 enb vss vss vdd vdd dc10 sky130_fd_sc_hd__nor2_1
* dump: a diode-connected NMOS as the ring's tail input (txpll_ring XMD), so a steered unit
* sees the drain voltage it has when on (itail); a copy, so its size follows txpll_ring XMD
XMDD dump dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 m=1
* dumpk: the ip_ref copies are steered too (their gates, 3.4 um2 a unit, kicked gp as much as
* the band units did); a diode-connected NMOS as the pump's ip_ref input (txpll_pump XMNR), a copy
XMDK dumpk dumpk vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* ---- base and band segments: band unit W=3 L=2 = 1/3 of XMD, 3.85 uA at tt ----
* (a ratio to XMD; 3.85 uA is 2.6 uA per square: pfet_01v8_tt.csv, L 1.0, gm/ID 7.0, VSG 1.21 V)
* base: 16 units = 62 uA, on whenever en is high: with the standing i_prop and the bias floor
* the ring gets about 74 uA at band 0, code 0, above the 60 to 80 uA it needs to start (txpll_ring)
XMB0 db gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16
XSB0 itail enb db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band0: 1 unit(s) = n x 3.85 uA; switch W=2 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB1 d0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XSB1 itail sb0 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB1 dump db0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band1: 2 unit(s) = n x 3.85 uA; switch W=2 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB2 d1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XSB2 itail sb1 d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB2 dump db1 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band2: 4 unit(s) = n x 3.85 uA; switch W=2 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB3 d2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
XSB3 itail sb2 d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB3 dump db2 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band3: 8 unit(s) = n x 3.85 uA; switch W=4 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB4 d3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
XSB4 itail sb3 d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDB4 dump db3 d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* band4: 16 unit(s) = n x 3.85 uA; switch W=4 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB5 d4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16
XSB5 itail sb4 d4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDB5 dump db4 d4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* ---- ip_ref: k = 1/16 copies; ip unit W=0.42 L=8 (L=4.5 gave 1/8.8 of a band unit: the narrow
* pfet conducts more than its W/L says; L=8 gives 1/15.6 at tt; a ratio set by simulation, no
* table basis: W 0.42 and L 8 lie outside the tables' W 1, L 0.15 to 1.0) ----
XMK0 kb gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSK0 ip_ref enb kb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK1 k0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK1 ip_ref sb0 k0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK1 dumpk db0 k0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK2 k1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XSK2 ip_ref sb1 k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK2 dumpk db1 k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK3 k2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XSK3 ip_ref sb2 k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK3 dumpk db2 k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK4 k3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XSK4 ip_ref sb3 k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK4 dumpk db3 k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK5 k4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSK5 ip_ref sb4 k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK5 dumpk db4 k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* code10 (1024 LSB = Ib) and code9 (Ib/2, L doubled)
XMK6 kc10 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK6 ip_ref sc10 kc10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK6 dumpk dc10 kc10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK7 kc9 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK7 ip_ref sc9 kc9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK7 dumpk dc9 kc9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ---- code reference: Ib/16 = 234 nA through an NMOS 1:1 mirror into the code diode ----
* XMCR L=8.6 (an ip unit lengthened 7.5%): code span 2.0 band steps, LSB 3.75 nA at tt (set by
* simulation, no table basis)
XMCR cr gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* NMOS W=1 L=2: 234 nA, weak inversion, L=2 for matching. Table: no L 2 rows; at the same current
* per square (0.47 uA/um) nfet_01v8_tt.csv, L 1.0 gives gm/ID 18.3 at VGS 0.62 V, moderate
* inversion (the table reaches its weak-inversion 22 to 26 /V only below about 0.1 uA/um)
XMCN cr cr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMCM gc cr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* code diode: 64 code units, so one unit carries Ib/1024 = 3.66 nA (weak inversion; table: 0.035 uA
* per square, pfet_01v8_tt.csv, L 1.0 gives gm/ID 17 at 0.035 uA/um, near its weak-inversion
* plateau, but below the 0.1 uA/um floor under which leakage, not the channel, sets the tables'
* gm/ID; W 0.42 and L 4 lie outside the tables)
XMCD gc gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64

* ---- code array: unit W=0.42 L=4 (3.66 nA, as the XMCD unit); a wider long pfet fails the kit's parameter check at ss
* (a kit model limit, no table basis); the code switches are switches, no table basis ----
XMC0 c0 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSC0 itail sc0 c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC0 dump dc0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC1 c1 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XSC1 itail sc1 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC1 dump dc1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC2 c2 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XSC2 itail sc2 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC2 dump dc2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC3 c3 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XSC3 itail sc3 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC3 dump dc3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC4 c4 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSC4 itail sc4 c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC4 dump dc4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC5 c5 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XSC5 itail sc5 c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC5 dump dc5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC6 c6 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XSC6 itail sc6 c6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC6 dump dc6 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC7 c7 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XSC7 itail sc7 c7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC7 dump dc7 c7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC8 c8 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256
XSC8 itail sc8 c8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XDC8 dump dc8 c8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMC9 c9 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=512
XSC9 itail sc9 c9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XDC9 dump dc9 c9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMC10 c10 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1024
XSC10 itail sc10 c10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XDC10 dump dc10 c10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends txpll_dac
