txpll drift: the ring's drift per 10 C at a held band and code
* ------------------------------------------------------------------------------
* drift.sp: ring drift per 10 C at held band and code
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(clk_out) v(vdd) v(tcorner) @m.xosc.xr.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias.xmod.msky130_fd_pr__nfet_01v8[id]

* The corner's temperature, read once from the first operating point.
Btemp tcorner 0 V=temper
Rtemp tcorner 0 1k

* The low-threshold ring leaves its balanced operating point slowly (first clk_out edge at
* 21 ns at ss_hot, band 14, and none by 30 ns at band 20), so o1p is held high in each
* operating point and let go at the transient's start. Started so, ss_hot band 20 runs
* steady from 11 ns.
.ic v(xosc.o1p)={vdd}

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
set ng_nomodcheck
op
let vop = v(vdd)
let top = v(tcorner)
set vhis = "$&vop"
set t0s = "$&top"
setplot const
let vhi = $vhis
let vm = vhi/2
let t0 = $t0s

* ---- temperatures ----
* 10 C towards 27 C, upwards at 27 C, as the loop bench's ring_drift
let t1 = t0 + 10
if t0 > 50
  let t1 = t0 - 10
end

* ---- held settings ----
* Every setting is its own 40 ns transient from its own operating point, read from 16 to
* 39.9 ns over an even number of clk_out periods, and each window's halves must agree
* within 0.6% (at ff_cold clk_out's periods swing by 4% over a few periods, so 0.3% over
* 14 ns windows failed there). Jobs 0 to 3 place the band whose mid code lies nearest
* 600 MHz, and jobs 4 to 8 read it at codes 768 and 1280 at the corner's temperature and
* at codes 1024, 768 and 1280 at t1.
let ftarget = 600e6
let tstop = 40e-9
let twin = 16e-9
let jb = vector(9)
let jc = vector(9)
let jt = vector(9)
let jf = vector(9)
let ji = vector(9)
let jd = vector(9)
let jb[0] = 6
let jb[1] = 14
let jc[0] = 1024
let jc[1] = 1024
let jt[0] = t0
let jt[1] = t0
let nj = 2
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
  tran 5p 40n 0 33p

  * a transient that stopped short leaves the last job's figures; stop at once
  let tend = time[length(time) - 1]
  if tend < const.tstop*0.999
    echo "Error: band $&b code $&k at $&tj C stopped at $&tend s"
    quit 1
  end

  * rising edges of clk_out in the window, and the tail and DAC currents between the outer ones
  let vv = v(clk_out) - const.vm
  let tw = time
  let iw = @m.xosc.xr.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
  let dw = @m.xbias.xmod.msky130_fd_pr__nfet_01v8[id]
  let np = length(tw)
  let edges = vector(64)
  let nedge = 0
  let i = 1
  while i < np
    if (vv[i-1] < 0) & (vv[i] >= 0) & (tw[i] > const.twin) & (tw[i] < const.tstop - 0.1e-9) & (nedge < 64)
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
  let da = 0
  let fhalf = 0
  if nu >= 9
    let ea = edges[0]
    let eb = edges[nu-1]
    let fr = (nu - 1)/(eb - ea)/2
    let nh = 2*floor((nu - 1)/4)
    let fh1 = nh/(edges[nh] - ea)/2
    let fh2 = nh/(edges[2*nh] - edges[nh])/2
    let fhalf = 100*abs(fh2/fh1 - 1)
    let q = 0
    let qd = 0
    let i = 1
    while i < np
      if (tw[i-1] >= ea) & (tw[i] <= eb)
        let q = q + (iw[i] + iw[i-1])/2*(tw[i] - tw[i-1])
        let qd = qd + (dw[i] + dw[i-1])/2*(tw[i] - tw[i-1])
      end
      let i = i + 1
    end
    let ia = q/(eb - ea)
    let da = qd/(eb - ea)
  end
  set frs = "$&fr"
  set ias = "$&ia"
  set das = "$&da"
  set nedges = "$&nedge"
  set fhalfs = "$&fhalf"
  destroy
  setplot const
  let jf[j] = $frs
  let ji[j] = $ias
  let jd[j] = $das
  let fj = jf[j]
  let ij = ji[j]
  let dj = jd[j]
  echo "held band $&b code $&k temp $&tj: f_ring $&fj Hz itail $&ij A ib_dac $&dj A ($nedges edges, halves $fhalfs %)"
  if jf[j] <= 0
    echo "Error: band $&b code $&k at $&tj C gave too few clk_out edges"
    quit 1
  end
  if $fhalfs > 0.6
    echo "Error: band $&b code $&k at $&tj C had not settled: its halves part by $fhalfs %"
    quit 1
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
  * a second step along the secant from the nearer search band, or else the neighbour on
  * the target's side: at ss_hot the band step shrinks from 3.5% to 2% between bands 6 and 20
  if (j = 3) & (nj = 3)
    let jn = 0
    if abs(jb[1] - jb[2]) < abs(jb[0] - jb[2])
      let jn = 1
    end
    let next = jb[2]
    if (jb[jn] <> jb[2]) & (jf[jn] <> jf[2])
      let next = jb[2] + (jb[2] - jb[jn])*ln(ftarget/jf[2])/ln(jf[2]/jf[jn])
      let next = floor(next + 0.5)
    end
    let jb[3] = next
    if next = jb[2]
      let jb[3] = jb[2] - 1
      if jf[2] < ftarget
        let jb[3] = jb[2] + 1
      end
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
    let dlock = jd[2]
    if abs(ln(jf[3]/ftarget)) < abs(ln(jf[2]/ftarget))
      let block = jb[3]
      let flock = jf[3]
      let ilock = ji[3]
      let dlock = jd[3]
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
    let jb[7] = block
    let jc[7] = 768
    let jt[7] = t1
    let jb[8] = block
    let jc[8] = 1280
    let jt[8] = t1
    let nj = 9
  end
end

* ---- figures ----
* Drift: f at t1 against f at t0, code 1024, per 10 C, and in LSB of the code gain from
* codes 768 and 1280 at t0. Slope: d ln f / d ln I from codes 768 and 1280. At equal
* current: f at t1 carried back to the tail current of t0 along the slope at t1. Needed:
* the tail current's change that would cancel the drift.
let lock_band = block
let lock_f_mhz = flock/1e6
let lock_itail_ua = ilock*1e6
let lock_ib_dac_ua = dlock*1e6
let lock_drift_pct = 100*(jf[6]/flock - 1)
let lock_gain_hz_per_lsb = (jf[5] - jf[4])/512
let lock_drift_lsb = (jf[6] - flock)/lock_gain_hz_per_lsb
let lock_slope = ln(jf[5]/jf[4])/ln(ji[5]/ji[4])
let lock_slope_t1 = ln(jf[8]/jf[7])/ln(ji[8]/ji[7])
let lock_itail_pct = 100*ln(ji[6]/ilock)
let lock_ib_dac_pct = 100*ln(jd[6]/dlock)
let lock_ring_pct = 100*(ln(jf[6]/flock) - lock_slope_t1*ln(ji[6]/ilock))
let lock_needed_pct = 0 - lock_ring_pct/lock_slope
echo "drift at the locking band, per 10 C from $&t0 C to $&t1 C, code 1024:"
print lock_band lock_f_mhz lock_itail_ua lock_ib_dac_ua lock_drift_pct lock_drift_lsb
print lock_gain_hz_per_lsb lock_slope lock_slope_t1 lock_itail_pct lock_ib_dac_pct
print lock_ring_pct lock_needed_pct
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
