txpll dac: code steps, toggles at six bands, ramp history, band carry and wake of the tail DAC
* ------------------------------------------------------------------------------
* dac.sp: bias and DAC into the ring's and the pump's inputs
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/behav/txpll_ring_input.spice
.save v(itail) v(en) i(vdd) @m.xringin.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]

* ---- blocks ----
* itail drives txpll_ring's own tail input (reference, follower, replica stage, enable and
* the gates of the eight tails), ip_ref a copy of the pump's input diode (txpll_pump XMNR);
* ib_ring of the bias feeds itail as in the core. The ring's input has its own supply, so
* that the supply figures hold bias, DAC and buffers alone.
* The current is read as the ring reference XMD's drain current, not at the DAC's terminal:
* the terminal current carries the trapezoidal method's step-to-step alternation of the
* switches' capacitive currents, which the ring's tails never see. The code rows take XMD;
* their figures are also printed from a stage tail (XMT1, behind the enable switch on vbn),
* whose current is the one that sets the ring's frequency. The band carry reads the tail.
Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}
xbias   vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac    vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+       code6 code7 code8 code9 code10 itail ip_ref txpll_dac
xringin vddr 0 en itail txpll_ring_input
XMNR ip_ref ip_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_itail itail  0 8f
Cw_ipref ip_ref 0 5f

* ---- logic levels through kit buffers ----
* Each bit is the sum of a PWL source (the transient) and a DC source (set only for the
* operating points that give the static levels, zero in the transients).
xben  en_l     0 0 vdd vdd en     sky130_fd_sc_hd__buf_2
xbb0  band0_l  0 0 vdd vdd band0  sky130_fd_sc_hd__buf_2
xbb1  band1_l  0 0 vdd vdd band1  sky130_fd_sc_hd__buf_2
xbb2  band2_l  0 0 vdd vdd band2  sky130_fd_sc_hd__buf_2
xbb3  band3_l  0 0 vdd vdd band3  sky130_fd_sc_hd__buf_2
xbb4  band4_l  0 0 vdd vdd band4  sky130_fd_sc_hd__buf_2
xbc0  code0_l  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2
xbc1  code1_l  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
xbc2  code2_l  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
xbc3  code3_l  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
xbc4  code4_l  0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
xbc5  code5_l  0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
xbc6  code6_l  0 0 vdd vdd code6  sky130_fd_sc_hd__buf_2
xbc7  code7_l  0 0 vdd vdd code7  sky130_fd_sc_hd__buf_2
xbc8  code8_l  0 0 vdd vdd code8  sky130_fd_sc_hd__buf_2
xbc9  code9_l  0 0 vdd vdd code9  sky130_fd_sc_hd__buf_2
xbc10 code10_l 0 0 vdd vdd code10 sky130_fd_sc_hd__buf_2
vd0  code0_l  code0_p  0
vd1  code1_l  code1_p  0
vd2  code2_l  code2_p  0
vd3  code3_l  code3_p  0
vd4  code4_l  code4_p  0
vd5  code5_l  code5_p  0
vd6  code6_l  code6_p  0
vd7  code7_l  code7_p  0
vd8  code8_l  code8_p  0
vd9  code9_l  code9_p  0
vd10 code10_l code10_p 0
vde  en_l     en_p     0
vdb0 band0_l  band0_p  0
vdb1 band1_l  band1_p  0
vdb2 band2_l  band2_p  0
vdb3 band3_l  band3_p  0
vdb4 band4_l  band4_p  0

* ---- stimulus of the first transient ----
* Band 10 throughout. Code steps every 40 ns from 0: 1023, 1024, 1023, 0, 2047, 0, 1024,
* 1088, 1024, 960, 1024. Toggle 1023/1024 every 20 ns from 440 ns to 640 ns. Ramp from 0 at
* 640 ns by 64 every 20 ns to 1984, then 2047 at 1280 ns. The other transients alter these
* sources.
vc0 code0_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd})
vc1 code1_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd})
vc2 code2_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd})
vc3 code3_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd})
vc4 code4_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd})
vc5 code5_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd})
vc6 code6_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 280n 0 280.1n {vdd} 320n {vdd} 320.1n 0 
+ 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 660n 0 660.1n {vdd} 680n {vdd} 680.1n 0 700n 0 700.1n {vdd} 720n {vdd} 720.1n 0 
+ 740n 0 740.1n {vdd} 760n {vdd} 760.1n 0 780n 0 780.1n {vdd} 800n {vdd} 800.1n 0 
+ 820n 0 820.1n {vdd} 840n {vdd} 840.1n 0 860n 0 860.1n {vdd} 880n {vdd} 880.1n 0 
+ 900n 0 900.1n {vdd} 920n {vdd} 920.1n 0 940n 0 940.1n {vdd} 960n {vdd} 960.1n 0 
+ 980n 0 980.1n {vdd} 1000n {vdd} 1000.1n 0 1020n 0 1020.1n {vdd} 1040n {vdd} 1040.1n 0 
+ 1060n 0 1060.1n {vdd} 1080n {vdd} 1080.1n 0 1100n 0 1100.1n {vdd} 1120n {vdd} 1120.1n 0 
+ 1140n 0 1140.1n {vdd} 1160n {vdd} 1160.1n 0 1180n 0 1180.1n {vdd} 1200n {vdd} 1200.1n 0 
+ 1220n 0 1220.1n {vdd} 1240n {vdd} 1240.1n 0 1260n 0 1260.1n {vdd})
vc7 code7_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 680n 0 680.1n {vdd} 720n {vdd} 720.1n 0 
+ 760n 0 760.1n {vdd} 800n {vdd} 800.1n 0 840n 0 840.1n {vdd} 880n {vdd} 880.1n 0 
+ 920n 0 920.1n {vdd} 960n {vdd} 960.1n 0 1000n 0 1000.1n {vdd} 1040n {vdd} 1040.1n 0 
+ 1080n 0 1080.1n {vdd} 1120n {vdd} 1120.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 
+ 1240n 0 1240.1n {vdd})
vc8 code8_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 720n 0 720.1n {vdd} 800n {vdd} 800.1n 0 
+ 880n 0 880.1n {vdd} 960n {vdd} 960.1n 0 1040n 0 1040.1n {vdd} 1120n {vdd} 1120.1n 0 
+ 1200n 0 1200.1n {vdd})
vc9 code9_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 800n 0 800.1n {vdd} 960n {vdd} 960.1n 0 
+ 1120n 0 1120.1n {vdd})
vc10 code10_p 0 PWL(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd} 
+ 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 360n {vdd} 360.1n 0 400n 0 400.1n {vdd} 
+ 440n {vdd} 440.1n 0 460n 0 460.1n {vdd} 480n {vdd} 480.1n 0 500n 0 500.1n {vdd} 
+ 520n {vdd} 520.1n 0 540n 0 540.1n {vdd} 560n {vdd} 560.1n 0 580n 0 580.1n {vdd} 
+ 600n {vdd} 600.1n 0 620n 0 620.1n {vdd} 640n {vdd} 640.1n 0 960n 0 960.1n {vdd})
vbd0 band0_p 0 PWL(0 0 1n 0)
vbd1 band1_p 0 PWL(0 {vdd} 1n {vdd})
vbd2 band2_p 0 PWL(0 0 1n 0)
vbd3 band3_p 0 PWL(0 {vdd} 1n {vdd})
vbd4 band4_p 0 PWL(0 0 1n 0)
ven  en_p    0 PWL(0 {vdd} 1n {vdd})

.control
set num_threads=1
let vh = @vdd[dc]

* ---- static levels: operating points at each band and code that a figure needs ----
* The PWL sources stand at band 10, code 1023 at t = 0; the DC sources add the difference.
* Levels and figures live in the const plot, which every later plot can read. Index 0 of a
* figure's pair is XMD's, index 1 the tail's. At each point the band units' headroom
* |VDS| - |VDSAT| is read, the least of the dumped ones (headroom 0) and of the steered ones
* (headroom 1), and that of the base units (headroom 2), of every code unit and its
* cascode (headroom 3) and of the ip_ref units (headroom 4).
let opband = vector(28)
let opcode = vector(28)
compose opband values 10 10 10 10 10 10 6 6 6 6 12 12 12 12 14 14 14 14 15 16 15 15 15 15 19 19 19 19
compose opcode values 0 2047 1023 1024 1088 960 0 2047 1023 1024 0 2047 1023 1024 0 2047 1023 1024 1024 1024 0 2047 1023 1024 0 2047 1023 1024
let ist = vector(56)
let headroom = 10 + 0*vector(5)
let supply_fs_ua = 0
let supply_standby_ua = 0
let lsb = vector(2)
let settle = 0*vector(2)
let carry = 0*vector(2)
let tog = 0*vector(12)
let gli = 0*vector(12)
let history_error_lsb = 0
let wake_error_lsb = 0
let tw = vector(7)
compose tw values 20e-9 50e-9 100e-9 200e-9 500e-9 1000e-9 2000e-9
let wk = vector(7)
let tbands = vector(6)
let tfirst = vector(6)
compose tbands values 6 10 12 14 15 19
compose tfirst values 6 0 10 14 20 24
let tb = 0
let f = 0
let obs = 0
let edges = vector(10)
let fidx = vector(10)
compose edges values 40n 80n 120n 160n 200n 240n 280n 320n 360n 400n
compose fidx values 3 2 0 1 0 3 4 3 5 3
let j = 0
while j < 28
  let cd = opcode[j]
  let bd = opband[j]
  let k = 0
  while k < 11
    let bit = floor(cd/2^k) - 2*floor(cd/2^(k+1))
    let bref = floor(1023/2^k) - 2*floor(1023/2^(k+1))
    let dv = (bit - bref)*vh
    alter vd$&k dc = $&dv
    let k = k + 1
  end
  let k = 0
  while k < 5
    let bit = floor(bd/2^k) - 2*floor(bd/2^(k+1))
    let bref = floor(10/2^k) - 2*floor(10/2^(k+1))
    let dv = (bit - bref)*vh
    alter vdb$&k dc = $&dv
    let k = k + 1
  end
  op
  let ist[j] = 1e9*@m.xringin.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
  let ist[j+28] = 1e9*@m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
  if j = 1
    let supply_fs_ua = -1e6*vdd#branch
  end
  let hv = vector(5)
  let hv[0] = abs(@m.xdac.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[1] = abs(@m.xdac.xmb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[2] = abs(@m.xdac.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[3] = abs(@m.xdac.xmb4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmb4.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[4] = abs(@m.xdac.xmb5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmb5.msky130_fd_pr__pfet_01v8[vdsat])
  let k = 0
  while k < 5
    let p = floor(bd/2^k) - 2*floor(bd/2^(k+1))
    if hv[k] < headroom[p]
      let headroom[p] = hv[k]
    end
    let k = k + 1
  end
  let hb = abs(@m.xdac.xmb0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmb0.msky130_fd_pr__pfet_01v8[vdsat])
  if hb < headroom[2]
    let headroom[2] = hb
  end
  let hc = vector(22)
  let hc[0] = abs(@m.xdac.xmc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc0.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[1] = abs(@m.xdac.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[2] = abs(@m.xdac.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[3] = abs(@m.xdac.xmc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc3.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[4] = abs(@m.xdac.xmc4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc4.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[5] = abs(@m.xdac.xmc5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc5.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[6] = abs(@m.xdac.xmc6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc6.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[7] = abs(@m.xdac.xmc7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc7.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[8] = abs(@m.xdac.xmc8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc8.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[9] = abs(@m.xdac.xmc9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc9.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[10] = abs(@m.xdac.xmc10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmc10.msky130_fd_pr__pfet_01v8[vdsat])
  let hc[11] = abs(@m.xdac.xkc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[12] = abs(@m.xdac.xkc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[13] = abs(@m.xdac.xkc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[14] = abs(@m.xdac.xkc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[15] = abs(@m.xdac.xkc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[16] = abs(@m.xdac.xkc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[17] = abs(@m.xdac.xkc6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[18] = abs(@m.xdac.xkc7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[19] = abs(@m.xdac.xkc8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[20] = abs(@m.xdac.xkc9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hc[21] = abs(@m.xdac.xkc10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xkc10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if vecmin(hc) < headroom[3]
    let headroom[3] = vecmin(hc)
  end
  let hk = vector(8)
  let hk[0] = abs(@m.xdac.xmk0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk0.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[1] = abs(@m.xdac.xmk1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk1.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[2] = abs(@m.xdac.xmk2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk2.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[3] = abs(@m.xdac.xmk3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk3.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[4] = abs(@m.xdac.xmk4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk4.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[5] = abs(@m.xdac.xmk5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk5.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[6] = abs(@m.xdac.xmk6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk6.msky130_fd_pr__pfet_01v8[vdsat])
  let hk[7] = abs(@m.xdac.xmk7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmk7.msky130_fd_pr__pfet_01v8[vdsat])
  if vecmin(hk) < headroom[4]
    let headroom[4] = vecmin(hk)
  end
  let j = j + 1
end
let lsb[0] = (ist[1] - ist[0])/2047
let lsb[1] = (ist[29] - ist[28])/2047

* standby: en low, band and code at zero
let k = 0
while k < 11
  let bref = floor(1023/2^k) - 2*floor(1023/2^(k+1))
  let dv = -bref*vh
  alter vd$&k dc = $&dv
  let k = k + 1
end
let k = 0
while k < 5
  let bref = floor(10/2^k) - 2*floor(10/2^(k+1))
  let dv = -bref*vh
  alter vdb$&k dc = $&dv
  let k = k + 1
end
let dv = -vh
alter vde dc = $&dv
op
let supply_standby_ua = -1e6*vdd#branch
let k = 0
while k < 11
  alter vd$&k dc = 0
  let k = k + 1
end
let k = 0
while k < 5
  alter vdb$&k dc = 0
  let k = k + 1
end
alter vde dc = 0

* ---- transient: steps, toggle at band 10 and ramp ----
* A maximum step of 50 ps: the code edges are breakpoints, and 25 ps moved no figure.
tran 10p 1340n 0 50p
let obs = 0
while obs < 2
  if obs = 0
    let iout = 1e9*@m.xringin.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
  else
    let iout = 1e9*@m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
  end
  let o = 28*obs
  let lo = lsb[obs]

* settle: last time in each 40 ns step that the current lies beyond 1 LSB of its static value
  let j = 0
  while j < 10
    let te = edges[j]
    let fv = ist[fidx[j] + o]
    let out = (time gt te)*(time lt te + 39.9e-9)*(abs(iout - fv) gt lo)
    let tl = vecmax(out*time)
    let s = 0
    if tl > te
      let s = (tl - te)*1e9
    end
    if s > settle[obs]
      let settle[obs] = s
    end
    let j = j + 1
  end

* toggle: mean over four whole periods against the static midpoint, glitch area each edge
  let ihi = ist[o+3]
  let ilo = ist[o+2]
  if ist[o+2] > ist[o+3]
    let ihi = ist[o+2]
    let ilo = ist[o+3]
  end
  let mid = (ihi + ilo)/2
  let ex = (iout gt ihi)*(iout - ihi) + (iout lt ilo)*(ilo - iout)
  let itavg = -1
  meas tran itavg avg iout from=480n to=640n
  if itavg < 0
    echo "dac: the toggle mean did not measure; no figure is printed"
    quit 1
  end
  let tog[6*obs + 1] = abs(itavg - mid)/lo
  let j = 0
  while j < 9
    let ga = -1
    let t1 = 460e-9 + 20e-9*j
    let t2 = t1 + 20e-9
    meas tran ga integ ex from=$&t1 to=$&t2
    if ga < 0
      echo "dac: a glitch area did not measure; no figure is printed"
      quit 1
    end
    let g = ga*1e9/lo
    if g > gli[6*obs + 1]
      let gli[6*obs + 1] = g
    end
    let j = j + 1
  end
  let obs = obs + 1
end

* history: 20 ns after the ramp's last step to 2047
let iout = 1e9*@m.xringin.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
let ih = -1
meas tran ih find iout at=1300n
if ih < 0
  echo "dac: the history level did not measure; no figure is printed"
  quit 1
end
let history_error_lsb = abs(ih - ist[1])/lsb[0]

* ---- transients: the toggle at bands 6, 12, 14, 15 and 19 ----
* A deck cannot read the band its corner's loop locks in, so every corner toggles at the
* bands where the loop has locked: 15, 19 and 10 at tt, ss_hot and ff_cold on the bias whose
* DAC reference falls with temperature, and 12, 6 and 14 on the bias before it. Each run starts at code 1024 from its operating point and toggles every 20 ns from
* 20 ns to 200 ns; the mean is taken over 60 ns to 220 ns and the glitch in each 20 ns from
* 40 ns, in that band's own LSB.
alter @vc0[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc1[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc2[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc3[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc4[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc5[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc6[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc7[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc8[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc9[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 40.1n 0 60n 0 60.1n $&vh 80n $&vh 80.1n 0 100n 0 100.1n $&vh 120n $&vh 120.1n 0 140n 0 140.1n $&vh 160n $&vh 160.1n 0 180n 0 180.1n $&vh 200n $&vh 200.1n 0 ]
alter @vc10[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 40n 0 40.1n $&vh 60n $&vh 60.1n 0 80n 0 80.1n $&vh 100n $&vh 100.1n 0 120n 0 120.1n $&vh 140n $&vh 140.1n 0 160n 0 160.1n $&vh 180n $&vh 180.1n 0 200n 0 200.1n $&vh ]
let tb = 0
while tb < 6
  if tb = 1
    let tb = 2
  end
  let bd = tbands[tb]
  let f = tfirst[tb]
  let bv0 = (floor(bd/1) - 2*floor(bd/2))*vh
  let bv1 = (floor(bd/2) - 2*floor(bd/4))*vh
  let bv2 = (floor(bd/4) - 2*floor(bd/8))*vh
  let bv3 = (floor(bd/8) - 2*floor(bd/16))*vh
  let bv4 = (floor(bd/16) - 2*floor(bd/32))*vh
  alter @vbd0[pwl] = [ 0 $&bv0 1n $&bv0 ]
  alter @vbd1[pwl] = [ 0 $&bv1 1n $&bv1 ]
  alter @vbd2[pwl] = [ 0 $&bv2 1n $&bv2 ]
  alter @vbd3[pwl] = [ 0 $&bv3 1n $&bv3 ]
  alter @vbd4[pwl] = [ 0 $&bv4 1n $&bv4 ]
  tran 10p 220n 0 50p
  let obs = 0
  while obs < 2
    if obs = 0
      let iout = 1e9*@m.xringin.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
    else
      let iout = 1e9*@m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
    end
    let o = f + 28*obs
    let lo = (ist[o+1] - ist[o])/2047
    let ihi = ist[o+3]
    let ilo = ist[o+2]
    if ist[o+2] > ist[o+3]
      let ihi = ist[o+2]
      let ilo = ist[o+3]
    end
    let mid = (ihi + ilo)/2
    let ex = (iout gt ihi)*(iout - ihi) + (iout lt ilo)*(ilo - iout)
    let itavg = -1
    meas tran itavg avg iout from=60n to=220n
    if itavg < 0
      echo "dac: a toggle mean did not measure; no figure is printed"
      quit 1
    end
    let tog[6*obs + tb] = abs(itavg - mid)/lo
    let j = 0
    while j < 9
      let ga = -1
      let t1 = 40e-9 + 20e-9*j
      let t2 = t1 + 20e-9
      meas tran ga integ ex from=$&t1 to=$&t2
      if ga < 0
        echo "dac: a glitch area did not measure; no figure is printed"
        quit 1
      end
      let g = ga*1e9/lo
      if g > gli[6*obs + tb]
        let gli[6*obs + tb] = g
      end
      let j = j + 1
    end
    let obs = obs + 1
  end
  let tb = tb + 1
end

* ---- transient: band carry 15 to 16 and back ----
* Code 1024; band 16 at 20 ns, 15 again at 2040 ns. The error is read from 20 ns to 2 us
* after each edge against the static level of the new band, in LSB, on the stage tail's
* current. At ss_hot and this run's 1 ns step, XMD's current read 27 LSB where 0.2 ns and
* 0.1 ns read 4.9 and 4.0 (it alternates from one time point to the next), while the tail's
* agreed with the 0.1 ns run within 0.5 LSB from 40 ns on. The band bits' PWL corners at
* 40 ns and 2060 ns put a time point at each window's start, where the tail still settles.
alter @vc0[pwl] = [ 0 0 4040n 0 ]
alter @vc1[pwl] = [ 0 0 4040n 0 ]
alter @vc2[pwl] = [ 0 0 4040n 0 ]
alter @vc3[pwl] = [ 0 0 4040n 0 ]
alter @vc4[pwl] = [ 0 0 4040n 0 ]
alter @vc5[pwl] = [ 0 0 4040n 0 ]
alter @vc6[pwl] = [ 0 0 4040n 0 ]
alter @vc7[pwl] = [ 0 0 4040n 0 ]
alter @vc8[pwl] = [ 0 0 4040n 0 ]
alter @vc9[pwl] = [ 0 0 4040n 0 ]
alter @vc10[pwl] = [ 0 $&vh 4040n $&vh ]
alter @vbd0[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 40n 0 2040n 0 2040.1n $&vh 2060n $&vh 4040n $&vh ]
alter @vbd1[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 40n 0 2040n 0 2040.1n $&vh 2060n $&vh 4040n $&vh ]
alter @vbd2[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 40n 0 2040n 0 2040.1n $&vh 2060n $&vh 4040n $&vh ]
alter @vbd3[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 40n 0 2040n 0 2040.1n $&vh 2060n $&vh 4040n $&vh ]
alter @vbd4[pwl] = [ 0 0 20n 0 20.1n $&vh 40n $&vh 2040n $&vh 2040.1n 0 2060n 0 4040n 0 ]
tran 100p 4040n 0 1n
let iout = 1e9*@m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
let ic0 = -1
meas tran ic0 find iout at=19n
if ic0 < 0
  echo "dac: the carry run's start did not measure; no figure is printed"
  quit 1
end
if abs(ic0 - ist[46]) > lsb[1]
  echo "dac: the carry run did not start at band 15; no figure is printed"
  quit 1
end
let carry[0] = vecmax((time ge 40e-9)*(time le 2020e-9)*abs(iout - ist[47]))/lsb[1]
let carry[1] = vecmax((time ge 2060e-9)*abs(iout - ist[46]))/lsb[1]

* ---- transient: wake ----
* Band 10, code 1024 from its operating point; en, band and code low from 20 ns to
* 1020 ns. The stage tail's current is read against its static level from 20 ns to 2 us
* after en rises (signed, in LSB, for the model's wake); the row takes the worst error from
* 0.2 us to 2 us. en's corner at 1220.1 ns puts a time point at the window's start.
alter @vc10[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
alter @vbd0[pwl] = [ 0 0 3040n 0 ]
alter @vbd1[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
alter @vbd2[pwl] = [ 0 0 3040n 0 ]
alter @vbd3[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
alter @vbd4[pwl] = [ 0 0 3040n 0 ]
alter @ven[pwl]  = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh 1220.1n $&vh 3040n $&vh ]
tran 100p 3040n 0 2n
let iout = 1e9*@m.xringin.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
let iw0 = -1
meas tran iw0 find iout at=19n
if iw0 < 0
  echo "dac: the wake run's start did not measure; no figure is printed"
  quit 1
end
if abs(iw0 - ist[31]) > lsb[1]
  echo "dac: the wake run did not start at code 1024; no figure is printed"
  quit 1
end
let j = 0
while j < 7
  let ta = 1020.1e-9 + tw[j]
  let iw = -1
  meas tran iw find iout at=$&ta
  if iw < 0
    echo "dac: a wake level did not measure; no figure is printed"
    quit 1
  end
  let wk[j] = (iw - ist[31])/lsb[1]
  let j = j + 1
end
let wake_error_lsb = vecmax((time ge 1220.1e-9)*abs(iout - ist[31]))/lsb[1]

* ---- figures ----
* The toggle and glitch rows take the worst of the six bands.
setplot const
let lsb_na = lsb[0]
let settle_ns = settle[0]
let toggle_error_lsb_band6 = tog[0]
let toggle_error_lsb_band10 = tog[1]
let toggle_error_lsb_band12 = tog[2]
let toggle_error_lsb_band14 = tog[3]
let toggle_error_lsb_band15 = tog[4]
let toggle_error_lsb_band19 = tog[5]
let glitch_lsb_ns_band6 = gli[0]
let glitch_lsb_ns_band10 = gli[1]
let glitch_lsb_ns_band12 = gli[2]
let glitch_lsb_ns_band14 = gli[3]
let glitch_lsb_ns_band15 = gli[4]
let glitch_lsb_ns_band19 = gli[5]
let toggle_error_lsb = vecmax(tog[0,5])
let glitch_lsb_ns = vecmax(gli[0,5])
let band_carry_up_lsb = carry[0]
let band_carry_down_lsb = carry[1]
let band_carry_lsb = vecmax(carry)
let settle_ns_tail = settle[1]
let toggle_error_lsb_tail = vecmax(tog[6,11])
let glitch_lsb_ns_tail = vecmax(gli[6,11])
let band_dump_headroom_mv = 1e3*headroom[0]
let band_steer_headroom_mv = 1e3*headroom[1]
let base_headroom_mv = 1e3*headroom[2]
let code_unit_headroom_mv = 1e3*headroom[3]
let ipref_unit_headroom_mv = 1e3*headroom[4]
let wake_lsb_20ns = wk[0]
let wake_lsb_50ns = wk[1]
let wake_lsb_100ns = wk[2]
let wake_lsb_200ns = wk[3]
let wake_lsb_500ns = wk[4]
let wake_lsb_1us = wk[5]
let wake_lsb_2us = wk[6]
print settle_ns history_error_lsb wake_error_lsb lsb_na
print wake_lsb_20ns wake_lsb_50ns wake_lsb_100ns wake_lsb_200ns wake_lsb_500ns wake_lsb_1us wake_lsb_2us
print toggle_error_lsb toggle_error_lsb_band6 toggle_error_lsb_band10 toggle_error_lsb_band12 toggle_error_lsb_band14 toggle_error_lsb_band15 toggle_error_lsb_band19
print glitch_lsb_ns glitch_lsb_ns_band6 glitch_lsb_ns_band10 glitch_lsb_ns_band12 glitch_lsb_ns_band14 glitch_lsb_ns_band15 glitch_lsb_ns_band19
print band_carry_lsb band_carry_up_lsb band_carry_down_lsb
print settle_ns_tail toggle_error_lsb_tail glitch_lsb_ns_tail
print band_dump_headroom_mv band_steer_headroom_mv base_headroom_mv code_unit_headroom_mv ipref_unit_headroom_mv
print supply_fs_ua supply_standby_ua
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
