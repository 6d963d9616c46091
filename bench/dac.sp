txpll dac: code settling, toggle, ramp history, wake and band steps of the tail DAC
* ------------------------------------------------------------------------------
* dac.sp: bias and DAC into the ring's and the pump's inputs
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(itail) v(en) i(vdd) @m.xmrd.msky130_fd_pr__nfet_01v8[id]

* ---- blocks ----
* Band 10 (bits 1 and 3) throughout, a middle band near the one that gives 1.2 GHz at tt.
* itail drives a copy of the ring's tail input (txpll_ring XMD) and the gates of its five
* tail pairs (XMT and XML, 16 um each at L 0.3), ip_ref a copy of the pump's input diode
* (txpll_pump XMNR); ib_ring of the bias feeds itail as in the core.
* The current is read as XMRD's drain current, not at the DAC's terminal: the terminal
* current carries the trapezoidal method's step-to-step alternation of the switches'
* capacitive currents, which the ring's tail never sees.
Vdd vdd 0 {vdd}
xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac  vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac
XMRD itail itail 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMTG 0    itail 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=40 ad=11.6 as=11.6 pd=92 ps=92
XMNR ip_ref ip_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_itail itail  0 8f
Cw_ipref ip_ref 0 5f

* ---- logic levels through kit buffers ----
* Each bit is the sum of a PWL source (the transient) and a DC source (set only for the
* operating points that give the static levels, zero in the transient).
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
vdb0 band0_l  0        0
vdb1 band1_l  band1_p  0
vdb2 band2_l  0        0
vdb3 band3_l  band3_p  0
vdb4 band4_l  0        0

* ---- stimulus ----
* Steps every 40 ns from 0: 1023, 1024, 1023, 0, 2047, 0, 1024, 1088, 1024, 960, 1024.
* Toggle 1023/1024 every 20 ns from 440 ns to 640 ns. Ramp from 0 at 640 ns by 64 every
* 20 ns to 1984, then 2047 at 1280 ns. The wake is a second transient (sources altered):
* band 10, code 1024, standby from 20 ns to 1020 ns with band and code at zero.
vc0 code0_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd} 1340n {vdd} 1340.1n 0)
vc1 code1_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd} 1340n {vdd} 1340.1n 0)
vc2 code2_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd} 1340n {vdd} 1340.1n 0)
vc3 code3_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd} 1340n {vdd} 1340.1n 0)
vc4 code4_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd} 1340n {vdd} 1340.1n 0)
vc5 code5_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 
+ 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 
+ 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 
+ 1280n 0 1280.1n {vdd} 1340n {vdd} 1340.1n 0)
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
+ 1220n 0 1220.1n {vdd} 1240n {vdd} 1240.1n 0 1260n 0 1260.1n {vdd} 1340n {vdd} 1340.1n 0)
vc7 code7_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 680n 0 680.1n {vdd} 720n {vdd} 720.1n 0 
+ 760n 0 760.1n {vdd} 800n {vdd} 800.1n 0 840n 0 840.1n {vdd} 880n {vdd} 880.1n 0 
+ 920n 0 920.1n {vdd} 960n {vdd} 960.1n 0 1000n 0 1000.1n {vdd} 1040n {vdd} 1040.1n 0 
+ 1080n 0 1080.1n {vdd} 1120n {vdd} 1120.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 
+ 1240n 0 1240.1n {vdd} 1340n {vdd} 1340.1n 0)
vc8 code8_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 720n 0 720.1n {vdd} 800n {vdd} 800.1n 0 
+ 880n 0 880.1n {vdd} 960n {vdd} 960.1n 0 1040n 0 1040.1n {vdd} 1120n {vdd} 1120.1n 0 
+ 1200n 0 1200.1n {vdd} 1340n {vdd} 1340.1n 0)
vc9 code9_p 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 
+ 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 
+ 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 
+ 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 
+ 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 800n 0 800.1n {vdd} 960n {vdd} 960.1n 0 
+ 1120n 0 1120.1n {vdd} 1340n {vdd} 1340.1n 0)
vc10 code10_p 0 PWL(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd} 
+ 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 360n {vdd} 360.1n 0 400n 0 400.1n {vdd} 
+ 440n {vdd} 440.1n 0 460n 0 460.1n {vdd} 480n {vdd} 480.1n 0 500n 0 500.1n {vdd} 
+ 520n {vdd} 520.1n 0 540n 0 540.1n {vdd} 560n {vdd} 560.1n 0 580n 0 580.1n {vdd} 
+ 600n {vdd} 600.1n 0 620n 0 620.1n {vdd} 640n {vdd} 640.1n 0 960n 0 960.1n {vdd} 
+ 1340n {vdd} 1340.1n 0 2340n 0 2340.1n {vdd})
vben1 band1_p 0 PWL(0 {vdd} 1340n {vdd} 1340.1n 0 2340n 0 2340.1n {vdd})
vben3 band3_p 0 PWL(0 {vdd} 1340n {vdd} 1340.1n 0 2340n 0 2340.1n {vdd})
ven   en_p    0 PWL(0 {vdd} 1340n {vdd} 1340.1n 0 2340n 0 2340.1n {vdd})

.control
set num_threads=1
let vh = @vdd[dc]
let n_ok = 0

* ---- static levels: operating points at the codes of the steps ----
* The PWL sources stand at code 1023 at t = 0; a DC source adds the difference. Each level
* is kept in a shell variable, so that it outlives the plot of its operating point.
let codes = vector(6)
let codes[0] = 0
let codes[1] = 2047
let codes[2] = 1023
let codes[3] = 1024
let codes[4] = 1088
let codes[5] = 960
let j = 0
while j < 6
  let cd = codes[j]
  let k = 0
  while k < 11
    let bit = floor(cd/2^k) - 2*floor(cd/2^(k+1))
    let bref = floor(1023/2^k) - 2*floor(1023/2^(k+1))
    let dv = (bit - bref)*vh
    alter vd$&k dc = $&dv
    let k = k + 1
  end
  op
  let ix = 1e9*@m.xmrd.msky130_fd_pr__nfet_01v8[id]
  let isup = -1e6*vdd#branch
  set sx = "$&ix"
  set sy = "$&isup"
  set ist$&j = $sx
  if j = 1
    set supfs = $sy
  end
  let j = j + 1
end
let i0    = $ist0
let i2047 = $ist1
let i1023 = $ist2
let i1024 = $ist3
let i1088 = $ist4
let i960  = $ist5
let lsb = (i2047 - i0)/2047
set slsb = "$&lsb"

* ---- band steps: operating points at code 0, band 0 and each band bit alone ----
* d_k is bit k's current; the mean band step u is their sum over 31. The step into band
* 2^k from 2^k - 1 is d_k less the lower bits' sum; band_dnl is the largest |step/u - 1| (in
* band steps). Half a step keeps the adjacent bands' overlap over 30% wherever the code spans
* more than about 2.1 band steps, as at every corner (tune bench). The counters live in the
* const plot, which every operating point's plot can read.
setplot const
let k = 0
while k < 11
  let bref = floor(1023/2^k) - 2*floor(1023/2^(k+1))
  let dv = -bref*vh
  alter vd$&k dc = $&dv
  let k = k + 1
end
let bands = vector(6)
compose bands values 0 1 2 4 8 16
let j = 0
while j < 6
  let bd = bands[j]
  let k = 0
  while k < 5
    let bit = floor(bd/2^k) - 2*floor(bd/2^(k+1))
    let bref = floor(10/2^k) - 2*floor(10/2^(k+1))
    let dv = (bit - bref)*vh
    alter vdb$&k dc = $&dv
    let k = k + 1
  end
  op
  let ix = 1e9*@m.xmrd.msky130_fd_pr__nfet_01v8[id]
  set sx = "$&ix"
  set ib$&j = $sx
  let j = j + 1
end
let ib = vector(6)
let ib[0] = $ib0
let ib[1] = $ib1
let ib[2] = $ib2
let ib[3] = $ib3
let ib[4] = $ib4
let ib[5] = $ib5
let d = vector(5)
let k = 0
while k < 5
  let d[k] = ib[k+1] - ib[0]
  let k = k + 1
end
let u = (d[0] + d[1] + d[2] + d[3] + d[4])/31
if u <= 0
  echo "dac: the band bits add no current; no figure is printed"
  quit 1
end
let band_dnl = abs(d[0]/u - 1)
let below = d[0]
let k = 1
while k < 5
  let e = abs((d[k] - below)/u - 1)
  if e > band_dnl
    let band_dnl = e
  end
  let below = below + d[k]
  let k = k + 1
end
set sbdnl = "$&band_dnl"
set sbu = "$&u"
let k = 0
while k < 5
  alter vdb$&k dc = 0
  let k = k + 1
end

* standby: en low, band and code at zero
let k = 0
while k < 11
  let bref = floor(1023/2^k) - 2*floor(1023/2^(k+1))
  let dv = -bref*vh
  alter vd$&k dc = $&dv
  let k = k + 1
end
let dv = -vh
alter vde dc = $&dv
alter vdb1 dc = $&dv
alter vdb3 dc = $&dv
op
let isup = -1e6*vdd#branch
set supsb = "$&isup"

* ---- transient: steps, toggle and ramp ----
* A maximum step of 50 ps: the code edges are breakpoints, and 25 ps moved no figure.
let k = 0
while k < 11
  alter vd$&k dc = 0
  let k = k + 1
end
alter vde dc = 0
alter vdb1 dc = 0
alter vdb3 dc = 0
tran 10p 1340n 0 50p
let iout = 1e9*@m.xmrd.msky130_fd_pr__nfet_01v8[id]
let lsb = $slsb
let ist = vector(6)
let ist[0] = $ist0
let ist[1] = $ist1
let ist[2] = $ist2
let ist[3] = $ist3
let ist[4] = $ist4
let ist[5] = $ist5

* settle: last time in each 40 ns step that the current lies beyond 1 LSB of its static value
let edges = vector(10)
let fidx = vector(10)
compose edges values 40n 80n 120n 160n 200n 240n 280n 320n 360n 400n
compose fidx values 3 2 0 1 0 3 4 3 5 3
let settle_ns = 0
let j = 0
while j < 10
  let te = edges[j]
  let fv = ist[fidx[j]]
  let out = (time gt te)*(time lt te + 39.9e-9)*(abs(iout - fv) gt lsb)
  let tl = vecmax(out*time)
  let s = 0
  if tl > te
    let s = (tl - te)*1e9
  end
  if s > settle_ns
    let settle_ns = s
  end
  let j = j + 1
end

* toggle: mean over four whole periods against the static midpoint, glitch area each edge
let ihi = ist[3]
let ilo = ist[2]
if ist[2] > ist[3]
  let ihi = ist[2]
  let ilo = ist[3]
end
let mid = (ist[2] + ist[3])/2
let ex = (iout gt ihi)*(iout - ihi) + (iout lt ilo)*(ilo - iout)
let itavg = -1
meas tran itavg avg iout from=480n to=640n
if itavg < 0
  echo "dac: the toggle mean did not measure; no figure is printed"
  quit 1
end
let toggle_error_lsb = abs(itavg - mid)/lsb
let glitch_lsb_ns = 0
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
  let g = ga*1e9/lsb
  if g > glitch_lsb_ns
    let glitch_lsb_ns = g
  end
  let j = j + 1
end

* history: 20 ns after the ramp's last step to 2047
let ih = -1
meas tran ih find iout at=1300n
if ih < 0
  echo "dac: the history level did not measure; no figure is printed"
  quit 1
end
let history_error_lsb = abs(ih - ist[1])/lsb
set sset = "$&settle_ns"
set stog = "$&toggle_error_lsb"
set sgli = "$&glitch_lsb_ns"
set shis = "$&history_error_lsb"

* ---- transient: wake ----
* Band 10, code 1024 from its operating point; en, band and code low from 20 ns to
* 1020 ns; the level is read 0.5 us after en rises.
alter @vc0[pwl] = [ 0 0 1540n 0 ]
alter @vc1[pwl] = [ 0 0 1540n 0 ]
alter @vc2[pwl] = [ 0 0 1540n 0 ]
alter @vc3[pwl] = [ 0 0 1540n 0 ]
alter @vc4[pwl] = [ 0 0 1540n 0 ]
alter @vc5[pwl] = [ 0 0 1540n 0 ]
alter @vc6[pwl] = [ 0 0 1540n 0 ]
alter @vc7[pwl] = [ 0 0 1540n 0 ]
alter @vc8[pwl] = [ 0 0 1540n 0 ]
alter @vc9[pwl] = [ 0 0 1540n 0 ]
alter @vc10[pwl]  = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
alter @vben1[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
alter @vben3[pwl] = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
alter @ven[pwl]   = [ 0 $&vh 20n $&vh 20.1n 0 1020n 0 1020.1n $&vh ]
tran 100p 1540n 0 2n
let iout = 1e9*@m.xmrd.msky130_fd_pr__nfet_01v8[id]
let lsb = $slsb
let i1024 = $ist3
let iw0 = -1
meas tran iw0 find iout at=19n
let iw = -1
meas tran iw find iout at=1520n
if (iw < 0) | (iw0 < 0)
  echo "dac: the wake level did not measure; no figure is printed"
  quit 1
end
if abs(iw0 - i1024) > lsb
  echo "dac: the wake run did not start at code 1024; no figure is printed"
  quit 1
end
let wake_error_lsb = abs(iw - i1024)/lsb

let settle_ns = $sset
let toggle_error_lsb = $stog
let glitch_lsb_ns = $sgli
let history_error_lsb = $shis
let lsb_na = $slsb
let supply_fs_ua = $supfs
let supply_standby_ua = $supsb
let band_dnl = $sbdnl
let band_step_na = $sbu
print settle_ns toggle_error_lsb glitch_lsb_ns history_error_lsb wake_error_lsb lsb_na
print band_dnl band_step_na
print supply_fs_ua supply_standby_ua
.endc
.end
