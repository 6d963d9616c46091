* txpll_dac: PMOS current DAC sourcing the ring's tail current into itail.
* Ports: vdd vss en ib band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
*        code6 code7 code8 code9 code10 itail ip_ref
*   ib      10 uA sunk by txpll_bias from the PMOS diode XMD (on in standby)
*   itail   i_base + i_band + i_code, sourced (PMOS drains) into the ring's NMOS diode
*   ip_ref  k x (i_base + i_band + i_code[10:9]), k = 1/16, sourced into the pump's NMOS diode
*           (the code bits below 9 are left out of ip_ref: at most 1/8 of the code span,
*           under 1.5% of the tail current)
* Currents at tt (bias ib = 9.9 uA, into an nfet W=4 L=0.5 diode): band step Ib = 3.85 uA;
*   i_base = 16 Ib = 61.6 uA; i_band = band x Ib; i_code = code x about 5.6 nA (full scale
*   about 3.0 Ib at tt; 3.77 nA and 2.0 Ib before XMCR was shortened);
*   about 61.6 to 188 uA over band 0 code 0 .. band 31 code 2047 at tt (before the base was
*   doubled: 30.7 to 157 uA at tt, 32.8 to 165 at ss_hot, 31.2 to 161 at ff_cold, measured).
*   ip_ref/i_dac = 1/15.6 at tt, 1/20.6 at ss_hot, 1/13.4 at ff_cold (measured, base of 8).
* Filter: the diode's gate reaches the mirror gate gp through XRF and XCF (pole about 100 kHz),
*   so the diode's and the bias's noise is not multiplied onto the tail; gp stays charged in
*   standby (ib keeps flowing); en low switches the outputs off instead (see Switches).
* Code mirror: a 1/16 band unit feeds an NMOS 1:1 mirror into the code diode XMCD (64 code units),
*   whose gate gc drives the binary code array; its own gate capacitance (about 25 pF of unit
*   gates) filters gc well below 100 kHz. It stays on in standby for the same reason as gp.
* Switches: every band, code and ip_ref unit is steered by its bit (PMOS to the output with the
*   bit high, NMOS to a dump diode with the bit low), so the DAC draws its full scale, about
*   190 uA at tt, whenever en is high. en low: the logic holds band and code at zero, en cuts
*   the dumps and the base switch, and no output current flows.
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

* ---- switch drives: one inverter a bit, nb = NOT(bit) ----
* nb low turns the unit's PMOS switch to itail (or ip_ref) on, nb high its NMOS switch to the
* dump: every band and code unit is steered, never switched off, so its drain stays near the
* same voltage and its charge off the filtered gates gp and gc when bits change (a unit
* switched off would rise to vdd and kick the gate, which recovers only with the filter's
* 1.6 us). Standby: the logic holds band and code at zero while en is low, so every unit is
* steered to a dump, and en cuts both dumps (XEND, XENK) and the base switch: no output
* current, while the mirror gates stay charged. Inverters: minimum devices, pfet 2x the nfet
* (each drives one 2 to 4 um switch gate, about 3 fF: a few tens of ps, inverter_tt.csv wn 0.5)
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIb0N nb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIb0P nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIb1N nb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIb1P nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIb2N nb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIb2P nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIb3N nb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIb3P nb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIb4N nb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIb4P nb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc0N nc0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc0P nc0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc1N nc1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc1P nc1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc2N nc2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc2P nc2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc3N nc3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc3P nc3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc4N nc4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc4P nc4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc5N nc5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc5P nc5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc6N nc6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc6P nc6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc7N nc7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc7P nc7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc8N nc8 code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc8P nc8 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc9N nc9 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc9P nc9 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XIc10N nc10 code10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XIc10P nc10 code10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* dump: a diode-connected NMOS as the ring's tail input (txpll_ring XMD), so a steered unit
* sees the drain voltage it has when on (itail); a copy, so its size follows txpll_ring XMD
XMDD dump dump sd vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 m=1
* XEND: en cuts the dump in standby; W=8 L=0.15 drops under 10 mV at 130 uA (a switch)
XEND sd en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 m=1
* dumpk: the ip_ref copies are steered too (their gates, 3.4 um2 a unit, kicked gp as much as
* the band units did); a diode-connected NMOS as the pump's ip_ref input (txpll_pump XMNR), a copy
XMDK dumpk dumpk sk vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* XENK: en cuts the ip_ref dump in standby (a switch, under 10 uA)
XENK sk en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---- base and band segments: band unit W=3 L=2 = 1/3 of XMD, 3.85 uA at tt ----
* (a ratio to XMD; 3.85 uA is 2.6 uA per square: pfet_01v8_tt.csv, L 1.0, gm/ID 7.0, VSG 1.21 V)
* base: 16 units = 62 uA, on whenever en is high: with the standing i_prop and the bias floor
* the ring gets about 74 uA at band 0, code 0, above the 60 to 80 uA it needs to start (txpll_ring)
XMB0 db gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16
XSB0 itail enb db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band0: 1 unit(s) = n x 3.85 uA; switch W=2 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB1 d0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XSB1 itail nb0 d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB1 dump nb0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band1: 2 unit(s) = n x 3.85 uA; switch W=2 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB2 d1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XSB2 itail nb1 d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB2 dump nb1 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band2: 4 unit(s) = n x 3.85 uA; switch W=2 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB3 d2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
XSB3 itail nb2 d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XDB3 dump nb2 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* band3: 8 unit(s) = n x 3.85 uA; switch W=4 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB4 d3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
XSB4 itail nb3 d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDB4 dump nb3 d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* band4: 16 unit(s) = n x 3.85 uA; switch W=4 L=0.15 (Vds < 20 mV; a switch, no table basis)
XMB5 d4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16
XSB5 itail nb4 d4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDB5 dump nb4 d4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* ---- ip_ref: k = 1/16 copies; ip unit W=0.42 L=8 (L=4.5 gave 1/8.8 of a band unit: the narrow
* pfet conducts more than its W/L says; L=8 gives 1/15.6 at tt; a ratio set by simulation, no
* table basis: W 0.42 and L 8 lie outside the tables' W 1, L 0.15 to 1.0) ----
XMK0 kb gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSK0 ip_ref enb kb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK1 k0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK1 ip_ref nb0 k0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK1 dumpk nb0 k0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK2 k1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XSK2 ip_ref nb1 k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK2 dumpk nb1 k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK3 k2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XSK3 ip_ref nb2 k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK3 dumpk nb2 k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK4 k3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XSK4 ip_ref nb3 k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK4 dumpk nb3 k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK5 k4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSK5 ip_ref nb4 k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK5 dumpk nb4 k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* code10 (1024 LSB = Ib) and code9 (Ib/2, L doubled)
XMK6 kc10 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK6 ip_ref nc10 kc10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK6 dumpk nc10 kc10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMK7 kc9 gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XSK7 ip_ref nc9 kc9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDK7 dumpk nc9 kc9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ---- code reference: Ib/16 = 234 nA through an NMOS 1:1 mirror into the code diode ----
* XMCR L=5.75 (1.5x the current of L=8.6, which gave a code span of 2.0 band steps at tt but
* only 1.5 at ss_hot and 2.4 at ff_cold: the code units run in weak inversion, the band units in
* strong, so their ratio moves with temperature; at L=6.9 the tune bench at ss_hot still read
* 28% overlap across the band carry 15 to 16, whose step reads larger in the stepped run than at
* the operating point). L=5.75 gives about 3.0, 2.3 and 3.6 band steps at tt, ss_hot and
* ff_cold (LSB about 5.6 nA at tt; about 70 ppm of the ring at ff_cold's lowest band, over the
* 60 ppm of the plan's DAC budget there, under it at the bands that reach 1.0 to 1.2 GHz);
* set by simulation, no table basis
XMCR cr gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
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
XSC0 itail nc0 c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC0 dump nc0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC1 c1 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XSC1 itail nc1 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC1 dump nc1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC2 c2 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XSC2 itail nc2 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC2 dump nc2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC3 c3 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XSC3 itail nc3 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC3 dump nc3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC4 c4 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSC4 itail nc4 c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC4 dump nc4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC5 c5 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XSC5 itail nc5 c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC5 dump nc5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC6 c6 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XSC6 itail nc6 c6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC6 dump nc6 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC7 c7 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XSC7 itail nc7 c7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDC7 dump nc7 c7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMC8 c8 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256
XSC8 itail nc8 c8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XDC8 dump nc8 c8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMC9 c9 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=512
XSC9 itail nc9 c9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XDC9 dump nc9 c9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMC10 c10 gc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1024
XSC10 itail nc10 c10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XDC10 dump nc10 c10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends txpll_dac
