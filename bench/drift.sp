txpll drift: the ring's drift per 10 C at a held band and code
* ------------------------------------------------------------------------------
* drift.sp: ring drift per 10 C at held band and code
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(clk_out) v(vdd) v(tcorner) @m.xosc.xr.xmd.msky130_fd_pr__nfet_01v8[id]

* The corner's temperature, read once from the first operating point.
Btemp tcorner 0 V=temper
Rtemp tcorner 0 1k

vband0  band0_l  0 0
vband1  band1_l  0 0
vband2  band2_l  0 0
vband3  band3_l  0 0
vband4  band4_l  0 0
vcode0  code0_l  0 0
vcode1  code1_l  0 0
vcode2  code2_l  0 0
vcode3  code3_l  0 0
vcode4  code4_l  0 0
vcode5  code5_l  0 0
vcode6  code6_l  0 0
vcode7  code7_l  0 0
vcode8  code8_l  0 0
vcode9  code9_l  0 0
vcode10 code10_l 0 0

.control
set num_threads=1
op
let vop = v(vdd)
let top = v(tcorner)
set vhis = "$&vop"
set t0s = "$&top"
setplot const
let vhi = $vhis
let vm = vhi/2
let t0 = $t0s

* ---- temperatures and the review's band ----
* 10 C towards 27 C (upwards at tt); the band is the one each corner locked in before
* the bias's temperature coefficient changed (12, 6, 14).
let t1 = t0 + 10
let bfix = 12
if t0 > 50
  let t1 = t0 - 10
  let bfix = 6
end
if t0 < 0
  let bfix = 14
end

* ---- held settings ----
* Every setting is its own 22 ns transient from its own operating point, read from 12 to
* 21.9 ns over an even number of clk_out periods. Jobs 0 and 1 place the band whose mid
* code lies nearest 600 MHz, jobs 2 and 3 measure it and its neighbour, and jobs 4 to 8
* give the drift and code slope there and the drift at the review's band.
let ftarget = 600e6
let jb = vector(9)
let jc = vector(9)
let jt = vector(9)
let jf = vector(9)
let ji = vector(9)
let jb[0] = 6
let jb[1] = 14
let jc[0] = 1024
let jc[1] = 1024
let jt[0] = t0
let jt[1] = t0
let nj = 2
let bad = 0
let j = 0
while j < nj
  setplot const
  let b = jb[j]
  let k = jc[j]
  let vb = vhi*(b - 2*floor(b/2))
  alter vband0 dc = $&vb
  let vb = vhi*(floor(b/2) - 2*floor(b/4))
  alter vband1 dc = $&vb
  let vb = vhi*(floor(b/4) - 2*floor(b/8))
  alter vband2 dc = $&vb
  let vb = vhi*(floor(b/8) - 2*floor(b/16))
  alter vband3 dc = $&vb
  let vb = vhi*floor(b/16)
  alter vband4 dc = $&vb
  let vc = vhi*(k - 2*floor(k/2))
  alter vcode0 dc = $&vc
  let vc = vhi*(floor(k/2) - 2*floor(k/4))
  alter vcode1 dc = $&vc
  let vc = vhi*(floor(k/4) - 2*floor(k/8))
  alter vcode2 dc = $&vc
  let vc = vhi*(floor(k/8) - 2*floor(k/16))
  alter vcode3 dc = $&vc
  let vc = vhi*(floor(k/16) - 2*floor(k/32))
  alter vcode4 dc = $&vc
  let vc = vhi*(floor(k/32) - 2*floor(k/64))
  alter vcode5 dc = $&vc
  let vc = vhi*(floor(k/64) - 2*floor(k/128))
  alter vcode6 dc = $&vc
  let vc = vhi*(floor(k/128) - 2*floor(k/256))
  alter vcode7 dc = $&vc
  let vc = vhi*(floor(k/256) - 2*floor(k/512))
  alter vcode8 dc = $&vc
  let vc = vhi*(floor(k/512) - 2*floor(k/1024))
  alter vcode9 dc = $&vc
  let vc = vhi*floor(k/1024)
  alter vcode10 dc = $&vc
  let tj = jt[j]
  option temp = $&tj
  tran 5p 22n 0 33p

  * rising edges of clk_out in the window, and the tail current between the outer ones
  let vv = v(clk_out) - const.vm
  let tw = time
  let iw = @m.xosc.xr.xmd.msky130_fd_pr__nfet_01v8[id]
  let np = length(tw)
  let edges = vector(40)
  let nedge = 0
  let i = 1
  while i < np
    if (vv[i-1] < 0) & (vv[i] >= 0) & (tw[i] > 12e-9) & (tw[i] < 21.9e-9) & (nedge < 40)
      let edges[nedge] = tw[i-1] + (tw[i] - tw[i-1])*(0 - vv[i-1])/(vv[i] - vv[i-1])
      let nedge = nedge + 1
    end
    let i = i + 1
  end
  * an even number of periods: the XOR's pulses from the ring's two edges differ by about 1%
  if (nedge - 2*floor(nedge/2)) = 0
    let nu = nedge - 1
  else
    let nu = nedge
  end
  let fr = 0
  let ia = 0
  if nu >= 7
    let ea = edges[0]
    let eb = edges[nu-1]
    let fr = (nu - 1)/(eb - ea)/2
    let q = 0
    let i = 1
    while i < np
      if (tw[i-1] >= ea) & (tw[i] <= eb)
        let q = q + (iw[i] + iw[i-1])/2*(tw[i] - tw[i-1])
      end
      let i = i + 1
    end
    let ia = q/(eb - ea)
  end
  set frs = "$&fr"
  set ias = "$&ia"
  set nedges = "$&nedge"
  destroy
  setplot const
  let jf[j] = $frs
  let ji[j] = $ias
  let fj = jf[j]
  let ij = ji[j]
  echo "held band $&b code $&k temp $&tj: f_ring $&fj Hz itail $&ij A ($nedges edges)"
  if jf[j] <= 0
    echo "Error: band $&b code $&k at $&tj C gave too few clk_out edges"
    let bad = 1
  end

  let j = j + 1
  * the band nearest the target, from the two search points
  if (j = 2) & (nj = 2)
    let best = 6 + 8*ln(ftarget/jf[0])/ln(jf[1]/jf[0])
    let best = floor(best + 0.5)
    if best < 0
      let best = 0
    end
    if best > 31
      let best = 31
    end
    let jb[2] = best
    let jc[2] = 1024
    let jt[2] = t0
    let nj = 3
  end
  * its neighbour on the target's side
  if (j = 3) & (nj = 3)
    let jb[3] = jb[2] - 1
    if jf[2] < ftarget
      let jb[3] = jb[2] + 1
    end
    if jb[3] > 31
      let jb[3] = 30
    end
    if jb[3] < 0
      let jb[3] = 1
    end
    let jc[3] = 1024
    let jt[3] = t0
    let nj = 4
  end
  * the locking band: the nearer of the two; then the drift jobs
  if (j = 4) & (nj = 4)
    let block = jb[2]
    let flock = jf[2]
    let ilock = ji[2]
    if abs(ln(jf[3]/ftarget)) < abs(ln(jf[2]/ftarget))
      let block = jb[3]
      let flock = jf[3]
      let ilock = ji[3]
    end
    let jb[4] = block
    let jc[4] = 768
    let jt[4] = t0
    let jb[5] = block
    let jc[5] = 1280
    let jt[5] = t0
    let jb[6] = block
    let jc[6] = 1024
    let jt[6] = t1
    let jb[7] = bfix
    let jc[7] = 1024
    let jt[7] = t0
    let jb[8] = bfix
    let jc[8] = 1024
    let jt[8] = t1
    let nj = 9
  end
end

* ---- figures ----
* Drift: f at t1 against f at t0, per 10 C. Slope: d ln f / d ln I from codes 768 and 1280.
* At equal current: the drift less slope times the tail current's change. Needed: the tail
* current's change that would cancel the drift.
let lock_band = block
let lock_drift_pct = 100*(jf[6]/flock - 1)
let lock_slope = ln(jf[5]/jf[4])/ln(ji[5]/ji[4])
let lock_itail_pct = 100*ln(ji[6]/ilock)
let lock_ring_pct = 100*(ln(jf[6]/flock) - lock_slope*ln(ji[6]/ilock))
let lock_needed_pct = 0 - lock_ring_pct/lock_slope
let fixed_band = bfix
let fixed_drift_pct = 100*(jf[8]/jf[7] - 1)
let lock_f_mhz = flock/1e6
let lock_itail_ua = ilock*1e6
if bad = 0
  echo "drift at the locking band, per 10 C from $&t0 C to $&t1 C, code 1024:"
  print lock_band lock_f_mhz lock_itail_ua lock_drift_pct lock_slope lock_itail_pct lock_ring_pct lock_needed_pct
  echo "drift at the review's band:"
  print fixed_band fixed_drift_pct
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
