txpll tune: clk_out at every band, codes 0 and 2047, pump at rest (R4)
* ------------------------------------------------------------------------------
* tune.sp: tuning range and band overlap of the oscillator
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* The pump's output current into the tail node (simulator current probe, R4).
.probe i(xpump,9)
* Only what the measures read is kept. delete all drops .save lines too, so the control
* section gives the save again before the transient.
.save v(clk_out) v(vdd)
* The ring leaves its balanced operating point slowly, and a ring still growing runs fast,
* so the operating point holds stage 1 unbalanced and the ring starts at once.
.ic v(xosc.o1p)=1.5 v(xosc.o1n)=0.3

* Band and code bits, set by alter while the transient is paused.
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

* ---- standing pump current, band 0 code 0 (R4) ----
op
let ipr = -1e6*"xpump:itail#branch"
set sp = "$&ipr"
setplot const
let iprop = $sp
let vhi = op1.v(vdd)
let vm = vhi/2
set vms = "$&vm"

* ---- slot timing ----
* After a band switch the tail takes from a few ns (tt) to about 20 ns (ff_cold) to settle,
* so a band is read in windows of np clk_out periods from tmin after its switch. clk_out's
* periods alternate long and short (two per ring period), so a figure spans two windows:
* the first pair within tol of the pair one window earlier. The first band of a pass is read
* from tstart after the operating point. A band with no such pair within nwin windows gets
* no figure.
let np = 5
let tmin = 3e-9
let tstart = 10e-9
let tol = 0.002
let nwin = 10
let fp0 = vector(32)
let fp1 = vector(32)
let bad = 0

* ---- two passes, one transient each ----
let c = 0
while c < 2
  setplot const
  let vc = vhi*c
  alter vcode0  dc = $&vc
  alter vcode1  dc = $&vc
  alter vcode2  dc = $&vc
  alter vcode3  dc = $&vc
  alter vcode4  dc = $&vc
  alter vcode5  dc = $&vc
  alter vcode6  dc = $&vc
  alter vcode7  dc = $&vc
  alter vcode8  dc = $&vc
  alter vcode9  dc = $&vc
  alter vcode10 dc = $&vc
  let per = 2e-9
  let tnow = 0
  let i = 0
  while i < 32
    setplot const
    let b = i

    * band bits, switched at the pause
    let bit = b - 2*floor(b/2)
    let vb = vhi*bit
    alter vband0 dc = $&vb
    let bit = floor(b/2) - 2*floor(b/4)
    let vb = vhi*bit
    alter vband1 dc = $&vb
    let bit = floor(b/4) - 2*floor(b/8)
    let vb = vhi*bit
    alter vband2 dc = $&vb
    let bit = floor(b/8) - 2*floor(b/16)
    let vb = vhi*bit
    alter vband3 dc = $&vb
    let bit = floor(b/16)
    let vb = vhi*bit
    alter vband4 dc = $&vb

    * clk_out's rising edges from tw, read one by one as the transient reaches them
    let tw = tnow + tmin
    if i = 0
      let tw = tstart
    end
    set tws = "$&tw"
    let tstop = tw + 1.5*per
    delete all
    stop when time > $&tstop
    if i = 0
      save v(clk_out) v(vdd)
      tran 5p 4u 0 33p
      set tpl = "$curplot"
    else
      setplot $tpl
      resume
    end
    setplot const
    let f = 0
    let m = 0
    let mprev = 0
    let tb1 = -1
    let tb2 = -1
    let e = 1
    let waits = 0
    let done = 0
    while done = 0
      setplot $tpl
      set es = "$&e"
      let te = -1
      meas tran te when v(clk_out)=$vms rise=$es td=$tws
      set se = "$&te"
      let tl = time[length(time) - 1]
      set stl = "$&tl"
      setplot const
      let xe = $se
      let tnow = $stl
      * A crossing inside the time step that straddles td is interpolated to just before td.
      if xe > tw - 0.1e-9
        if e - 1 - np*floor((e - 1)/np) = 0
          if tb2 > 0
            let m = 2*np/(xe - tb2)/1e9
            if (mprev > 0) & (abs(m - mprev) < tol*m)
              let f = m
              let done = 1
            end
            let mprev = m
          end
          let tb2 = tb1
          let tb1 = xe
          if (done = 0) & (e > np*nwin)
            let done = 1
          end
        end
        let e = e + 1
      else
        let waits = waits + 1
        if waits > 4*np*nwin
          let done = 1
        else
          setplot $tpl
          let tstop = tnow + per
          delete all
          stop when time > $&tstop
          resume
        end
      end
    end
    if m > 0
      let per = 1e-9/m
    end
    setplot const
    if f = 0
      let bad = bad + 1
      echo "band $&b code pass $&c: no settled pair of windows within $&nwin windows"
    end
    if c = 0
      let fp0[b] = f
    else
      let fp1[b] = f
    end
    let tread = (tnow - tw)*1e9 + tmin*1e9
    echo "band $&b code_pass $&c ghz = $&f"
    echo "slot of band $&b, code pass $&c: settled pair read $&tread ns after the switch"
    let i = i + 1
  end
  let tsim = tnow*1e9
  echo "tune: code pass $&c ran $&tsim ns"
  let c = c + 1
end

* ---- figures ----
setplot const
let fmin = fp0
let fmax = fp1

if bad = 0
  * least overlap of adjacent bands, as a share of the narrower band
  let ov = vector(31)
  let k = 0
  while k < 31
    let wlo = fmax[k] - fmin[k]
    let whi = fmax[k+1] - fmin[k+1]
    let wn = wlo
    if whi < wlo
      let wn = whi
    end
    let ov[k] = 100*(fmax[k] - fmin[k+1])/wn
    let k = k + 1
  end
  let fout_min_ghz = vecmin(fmin)
  let fout_max_ghz = vecmax(fmax)
  let overlap_pct = vecmin(ov)
  let iprop_standing_ua = iprop
  print fout_min_ghz fout_max_ghz overlap_pct iprop_standing_ua
else
  echo "tune: $&bad band settings gave no frequency; no figure is printed"
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
