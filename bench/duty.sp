txpll duty: XOR pulses at clk_out with the ring at 600 MHz, pump at rest
* ------------------------------------------------------------------------------
* duty.sp: clk_out pulse widths and strobe duty at the 1.2 GHz setting
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The divider's ratio (N = 10 + ratio); the crossings run it at 0 to 3 by --at ratio=N.
.param ratio = 2

Vdd vdd 0 {vdd}

* ---- logic levels ----
* Each through a kit buffer standing for the logic's output cell. up and dn held low stand
* for the PFD's outputs with pen low, so the pump is at rest. div_rst is low throughout.
ven     en_l      0 {vdd}
vup     up_l      0 0
vdn     dn_l      0 0
vpen    pen_l     0 0
vref    ref_l     0 0
vdrst   div_rst_l 0 0
vr0     r0_l      0 {vdd*(ratio - 2*floor(ratio/2))}
vr1     r1_l      0 {vdd*floor(ratio/2)}
xben    en_l      0 0 vdd vdd en      sky130_fd_sc_hd__buf_2
xbup    up_l      0 0 vdd vdd up      sky130_fd_sc_hd__buf_2
xbdn    dn_l      0 0 vdd vdd dn      sky130_fd_sc_hd__buf_2
xbpen   pen_l     0 0 vdd vdd pen     sky130_fd_sc_hd__buf_2
xbref   ref_l     0 0 vdd vdd ref     sky130_fd_sc_hd__buf_2
xbdrst  div_rst_l 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_2
xbr0    r0_l      0 0 vdd vdd r0      sky130_fd_sc_hd__buf_2
xbr1    r1_l      0 0 vdd vdd r1      sky130_fd_sc_hd__buf_2

* ---- preset band and code ----
* The loop's preset at each corner of the sign-off (loop bench at tt, model bench at ss_hot
* and ff_cold, signoff sim of b798d90, schematic), told apart by the supply: tt at 1.8 V,
* ss_hot at 1.71 V, ff_cold at 1.89 V. Beside it, the ring's gain at the preset band in ppm
* of f an LSB and the band step in LSB, from the model bench's fit (CI run of 3c21419,
* schematic), with which the control section moves each sample to 600 MHz.
.param pband = {vdd > 1.85 ? 6 : (vdd < 1.75 ? 24 : 13)}
.param pcode = {vdd > 1.85 ? 1025 : (vdd < 1.75 ? 787 : 1106)}
.csparam gain_ppm = {vdd > 1.85 ? 69.8 : (vdd < 1.75 ? 20.1 : 40.1)}
.csparam step_lsb = {vdd > 1.85 ? 634 : (vdd < 1.75 ? 865 : 707)}
vband0  band0_l  0 {vdd*(pband - 2*floor(pband/2))}
vband1  band1_l  0 {vdd*(floor(pband/2) - 2*floor(pband/4))}
vband2  band2_l  0 {vdd*(floor(pband/4) - 2*floor(pband/8))}
vband3  band3_l  0 {vdd*(floor(pband/8) - 2*floor(pband/16))}
vband4  band4_l  0 {vdd*(floor(pband/16))}
vcode0  code0_l  0 {vdd*(pcode - 2*floor(pcode/2))}
vcode1  code1_l  0 {vdd*(floor(pcode/2) - 2*floor(pcode/4))}
vcode2  code2_l  0 {vdd*(floor(pcode/4) - 2*floor(pcode/8))}
vcode3  code3_l  0 {vdd*(floor(pcode/8) - 2*floor(pcode/16))}
vcode4  code4_l  0 {vdd*(floor(pcode/16) - 2*floor(pcode/32))}
vcode5  code5_l  0 {vdd*(floor(pcode/32) - 2*floor(pcode/64))}
vcode6  code6_l  0 {vdd*(floor(pcode/64) - 2*floor(pcode/128))}
vcode7  code7_l  0 {vdd*(floor(pcode/128) - 2*floor(pcode/256))}
vcode8  code8_l  0 {vdd*(floor(pcode/256) - 2*floor(pcode/512))}
vcode9  code9_l  0 {vdd*(floor(pcode/512) - 2*floor(pcode/1024))}
vcode10 code10_l 0 {vdd*(floor(pcode/1024))}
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

* ---- blocks, joined as in txpll_core ----
xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac  vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+     code6 code7 code8 code9 code10 itail ip_ref txpll_dac
xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump
xosc  vdd 0 en itail ib_buf xo ao ckdiv txpll_osc
xdiv  vdd 0 en div_rst ckdiv r0 r1 fb txpll_div
xpfd  vdd 0 pen ref fb up_pfd dn_pfd txpll_pfd
xob1  vdd 0 en xo clk_out txpll_outbuf
xob2  vdd 0 en ao strobe  txpll_outbuf

* The divider's TSPC output nodes start in the reset state (count 000, prescaler 01, rsb
* high). With the ring standing at the operating point they are held by leakage alone, and
* the operating point does not converge without them.
.ic v(xdiv.p0)=0 v(xdiv.p1b)={vdd} v(xdiv.p2)=0 v(xdiv.pa)=0 v(xdiv.pb)={vdd} v(xdiv.rsb)={vdd}

* The ring leaves its balanced operating point slowly, and a ring still growing runs fast,
* so the operating point holds stage 1 unbalanced and the ring starts at once.
.ic v(xosc.o1p)=1.5 v(xosc.o1n)=0.3

* Mismatch samples at ff_cold can still fail gmin and source stepping (the divider's other
* dynamic nodes), after which ngspice's transient operating point takes many minutes. A
* minimum conductance of 0.1 nS lets true gmin stepping converge, and moves no node that
* matters here by more than microvolts.
.option gmin=1e-10

* ---- loads ----
* the serializer's inputs
Cser1 clk_out 0 50f
Cser2 strobe  0 50f
* the logic's fb counter clock pin, a kit flop's CLK
Cfbin fb 0 1.8f
* wire loads, as in txpll_core
Cw_itail  itail  0 8f
Cw_ckdiv  ckdiv  0 4f
Cw_fb     fb     0 10f
Cw_up     up     0 3f
Cw_dn     dn     0 3f
Cw_xo     xo     0 3f
Cw_ao     ao     0 3f
Cw_ipref  ip_ref 0 5f

.save v(clk_out) v(strobe) v(ckdiv) v(fb) v(xosc.s1) v(xosc.s2) v(vdd)
.save v(band0_l) v(band1_l) v(band2_l) v(band3_l) v(band4_l)
.save v(code0_l) v(code1_l) v(code2_l) v(code3_l) v(code4_l) v(code5_l) v(code6_l) v(code7_l) v(code8_l) v(code9_l) v(code10_l)

.control
set num_threads=1

* ---- ring to 600 MHz ----
* The ring starts from the operating point with en high, at the preset, and is read at each
* pause from its last whole ckdiv periods (two at the preset, one after a correction).
* Mismatch moves it by up to about 12% at the preset, so band and code are then moved by the
* ring's gain until it is within 0.3% of 600 MHz, at most four times. The first correction
* takes the gain as gain_ppm of the sample's own frequency an LSB, the later ones from the
* sample's last two readings. The code is kept within 128 to 1920, and the band takes a step
* of step_lsb where the code leaves them. A correction of more than 1.5% is read 8 to 12.5 ns
* after the step, a smaller one by the 30 clk_out periods themselves from 6 ns after it. A
* sample still more than 0.5% off gives no figure.
* The band and code sources are moved by alter while the transient is paused, so nothing is
* parsed again and the sample keeps its mismatch.
* The step is at most 10 ps. At 33 ps the shortest pulse read 0.6% lower than at 10 ps, and
* at 5 ps within 0.05% of it (tt, nominal).
let ftarget = 600e6
let tpause = 16e-9
let tread = 8e-9
let periods = 2
let corrections = 0
let window = 0
let done = 0
let first = 1
while done = 0

  * ---- run to the pause ----
  setplot const
  delete all
  stop when time > $&tpause
  if first = 1
    tran 2p 200n 0 10p
    set tpl = "$curplot"
    let vhi = v(vdd)[0]
    let band = 0
    let band = band + 1*floor(v(band0_l)[0]/vhi + 0.5)
    let band = band + 2*floor(v(band1_l)[0]/vhi + 0.5)
    let band = band + 4*floor(v(band2_l)[0]/vhi + 0.5)
    let band = band + 8*floor(v(band3_l)[0]/vhi + 0.5)
    let band = band + 16*floor(v(band4_l)[0]/vhi + 0.5)
    let code = 0
    let code = code + 1*floor(v(code0_l)[0]/vhi + 0.5)
    let code = code + 2*floor(v(code1_l)[0]/vhi + 0.5)
    let code = code + 4*floor(v(code2_l)[0]/vhi + 0.5)
    let code = code + 8*floor(v(code3_l)[0]/vhi + 0.5)
    let code = code + 16*floor(v(code4_l)[0]/vhi + 0.5)
    let code = code + 32*floor(v(code5_l)[0]/vhi + 0.5)
    let code = code + 64*floor(v(code6_l)[0]/vhi + 0.5)
    let code = code + 128*floor(v(code7_l)[0]/vhi + 0.5)
    let code = code + 256*floor(v(code8_l)[0]/vhi + 0.5)
    let code = code + 512*floor(v(code9_l)[0]/vhi + 0.5)
    let code = code + 1024*floor(v(code10_l)[0]/vhi + 0.5)
    set sv = "$&vhi"
    set sb = "$&band"
    set sc = "$&code"
    setplot const
    let vhi = $sv
    let band = $sb
    let code = $sc
    let preset_band = band
    let preset_code = code
    let vm = vhi/2
    set vms = "$&vm"
    let first = 0
  else
    setplot $tpl
    resume
  end
  setplot $tpl
  let tl = time[length(time) - 1]
  set stl = "$&tl"
  setplot const
  let tnow = $stl
  if tnow < tpause
    echo "duty: the transient stopped at $&tnow s before $&tpause s"
    quit 1
  end

  * ---- read the ring ----
  let fring = 0
  if window = 0
    let tpk = tpause - tread
    set tpks = "$&tpk"
    setplot $tpl
    let ta = -1
    let tb = -1
    meas tran ta when v(ckdiv)=$vms rise=1 td=$tpks
    meas tran tb when v(ckdiv)=$vms rise=2 td=$tpks
    set sa = "$&ta"
    set sb = "$&tb"
    setplot const
    let ra = $sa
    let rb = $sb
    if (ra > tpk) & (rb > ra)
      let tpk = tpause - (periods + 1.2)*(rb - ra)
      let n = periods + 1
      set tpks = "$&tpk"
      set ns = "$&n"
      setplot $tpl
      let ta = -1
      let tb = -1
      meas tran ta when v(ckdiv)=$vms rise=1 td=$tpks
      meas tran tb when v(ckdiv)=$vms rise=$ns td=$tpks
      set sa = "$&ta"
      set sb = "$&tb"
      setplot const
      let ra = $sa
      let rb = $sb
      if (ra > tpk) & (rb > ra)
        let fring = periods/(rb - ra)
      end
    end
    if fring = 0
      echo "duty: ckdiv does not run $&periods periods in the $&tread s before $&tpause s; no figure"
      quit 1
    end
  else

    * 31 rising and 31 falling edges of clk_out from the window's start, so that every high
    * and every low pulse is read against its own period (rise to rise, fall to fall)
    set tws = "$&tw"
    setplot $tpl
    let r1 = -1
    meas tran r1 when v(clk_out)=$vms rise=1 td=$tws
    set sr1 = "$&r1"
    setplot const
    let rv = vector(31)
    let fv = vector(31)
    let k = 0
    while k < 31
      let n = k + 1
      set ns = "$&n"
      setplot $tpl
      let te = -1
      meas tran te when v(clk_out)=$vms rise=$ns td=$tws
      set se = "$&te"
      let te = -1
      meas tran te when v(clk_out)=$vms fall=$ns td=$sr1
      set sf = "$&te"
      setplot const
      let rv[k] = $se
      let fv[k] = $sf
      let k = k + 1
    end
    if (vecmin(rv) < tw) | (vecmin(fv) < tw)
      echo "duty: fewer than 31 clk_out edges of each sense after $&tw s; no figure"
      quit 1
    end
    let fring = 15/(rv[30] - rv[0])
  end
  let err = fring/ftarget - 1
  let fmhz = 1e-6*fring
  echo "duty: band $&band, code $&code, ring $&fmhz MHz, pause $&tpause s"

  * ---- done, or the next correction ----
  if (window = 1) & (abs(err) <= 0.003)
    let done = 1
  end
  if (window = 1) & (done = 0) & (corrections >= 4) & (abs(err) <= 0.005)
    let done = 1
  end
  if done = 0
    if (abs(err) > 0.003) & (corrections < 4)
      let position = band*step_lsb + code
      if corrections = 0
        let glsb = 1e-6*gain_ppm*fring
      else
        if abs(position - last_position) >= 16
          let g = (fring - last_fring)/(position - last_position)
          if (g > 0.5e-6*gain_ppm*fring) & (g < 2e-6*gain_ppm*fring)
            let glsb = g
          end
        end
      end
      let last_position = position
      let last_fring = fring
      let delta = floor((ftarget - fring)/glsb + 0.5)
      let code = code + delta
      while (code > 1920) & (band < 31)
        let band = band + 1
        let code = code - step_lsb
      end
      while (code < 128) & (band > 0)
        let band = band - 1
        let code = code + step_lsb
      end
      if code > 2047
        let code = 2047
      end
      if code < 0
        let code = 0
      end
      let rest = band
      let k = 0
      while k < 5
        set ks = "$&k"
        let vb = vhi*(rest - 2*floor(rest/2))
        alter vband$ks dc = $&vb
        let rest = floor(rest/2)
        let k = k + 1
      end
      let rest = code
      let k = 0
      while k < 11
        set ks = "$&k"
        let vb = vhi*(rest - 2*floor(rest/2))
        alter vcode$ks dc = $&vb
        let rest = floor(rest/2)
        let k = k + 1
      end
      let corrections = corrections + 1
      if abs(delta*glsb) > 0.015*ftarget
        let window = 0
        let tread = 4.5e-9
        let periods = 1
        let tpause = tpause + 8e-9 + tread
      else
        let window = 1
        let tw = tpause + 6e-9
        let tpause = tw + 16/ftarget + 1e-9
      end
    else
      if (window = 0) & (abs(err) <= 0.005)
        let window = 1
        let tw = tpause
        let tpause = tw + 16/fring + 1e-9
      else
        echo "duty: the ring is $&err from 600 MHz after $&corrections corrections; no figure"
        quit 1
      end
    end
    if tpause > 199e-9
      echo "duty: the corrections run past the transient's 200 ns"
      quit 1
    end
  end
end
let tend = tpause
let fout_ghz = 1e-9*30/(rv[30] - rv[0])
let fout_error_pct = 100*abs(fout_ghz/1.2 - 1)

let hi = fv[0,29] - rv[0,29]
let lo = rv[1,30] - fv[0,29]
let high_pct = 100*hi/(rv[1,30] - rv[0,29])
let low_pct = 100*lo/(fv[1,30] - fv[0,29])
let pulse_min_pct = vecmin(high_pct)
if vecmin(low_pct) < pulse_min_pct
  let pulse_min_pct = vecmin(low_pct)
end
let pulse_max_pct = vecmax(high_pct)
if vecmax(low_pct) > pulse_max_pct
  let pulse_max_pct = vecmax(low_pct)
end
let high_mean_pct = mean(high_pct)
let ring_mhz = 1e-6*30/(rv[30] - rv[0])/2

* ---- strobe and the duty buffers' outputs s1 and s2, over the same window ----
* rises from the window's start (s2 from s1's first), falls from each one's first rise
let sr = vector(16)
let sf = vector(15)
let ar = vector(16)
let af = vector(15)
let br = vector(16)
let bf = vector(15)
let k = 0
while k < 16
  let n = k + 1
  set ns = "$&n"
  setplot $tpl
  let te = -1
  meas tran te when v(strobe)=$vms rise=$ns td=$tws
  set x1 = "$&te"
  let te = -1
  meas tran te when v(xosc.s1)=$vms rise=$ns td=$tws
  set x2 = "$&te"
  setplot const
  let sr[k] = $x1
  let ar[k] = $x2
  let k = k + 1
end
let t0 = ar[0]
set ta0 = "$&t0"
let k = 0
while k < 16
  let n = k + 1
  set ns = "$&n"
  setplot $tpl
  let te = -1
  meas tran te when v(xosc.s2)=$vms rise=$ns td=$ta0
  set x1 = "$&te"
  setplot const
  let br[k] = $x1
  let k = k + 1
end
let t1 = sr[0]
set ts0 = "$&t1"
let t2 = br[0]
set tb0 = "$&t2"
let k = 0
while k < 15
  let n = k + 1
  set ns = "$&n"
  setplot $tpl
  let te = -1
  meas tran te when v(strobe)=$vms fall=$ns td=$ts0
  set x1 = "$&te"
  let te = -1
  meas tran te when v(xosc.s1)=$vms fall=$ns td=$ta0
  set x2 = "$&te"
  let te = -1
  meas tran te when v(xosc.s2)=$vms fall=$ns td=$tb0
  set x3 = "$&te"
  setplot const
  let sf[k] = $x1
  let af[k] = $x2
  let bf[k] = $x3
  let k = k + 1
end
if (vecmin(sr) < tw) | (vecmin(sf) < tw) | (vecmin(ar) < tw) | (vecmin(af) < tw) | (vecmin(br) < tw) | (vecmin(bf) < tw)
  echo "duty: fewer than 16 periods of strobe, s1 or s2 after $&tw s; no figure"
  quit 1
end

let sd = 100*(sf - sr[0,14])/(sr[1,15] - sr[0,14])
let strobe_duty_pct = mean(sd)
let strobe_min_pct = vecmin(sd)
let strobe_max_pct = vecmax(sd)
let s1_duty_pct = mean(100*(af - ar[0,14])/(ar[1,15] - ar[0,14]))
let s2_duty_pct = mean(100*(bf - br[0,14])/(br[1,15] - br[0,14]))
* s2 after s1, against 90 degrees
let s12_phase_deg = mean(360*(br[0,14] - ar[0,14])/(ar[1,15] - ar[0,14]))

* ---- clk_out's edges, 10 to 90% of the supply, worst of four ----
* Rising edges are counted from the window's first fall and falling edges from its first
* rise, so that no edge is cut by the window's start.
let v10 = 0.1*vhi
let v90 = 0.9*vhi
set v10s = "$&v10"
set v90s = "$&v90"
let t3 = fv[0]
set tf0 = "$&t3"
let er = vector(4)
let ef = vector(4)
let k = 0
while k < 4
  let n = k + 1
  set ns = "$&n"
  setplot $tpl
  let te = -1
  meas tran te trig v(clk_out) val=$v10s rise=$ns td=$tf0 targ v(clk_out) val=$v90s rise=$ns td=$tf0
  set x1 = "$&te"
  let te = -1
  meas tran te trig v(clk_out) val=$v90s fall=$ns td=$sr1 targ v(clk_out) val=$v10s fall=$ns td=$sr1
  set x2 = "$&te"
  setplot const
  let er[k] = $x1
  let ef[k] = $x2
  let k = k + 1
end
if (vecmin(er) <= 0) | (vecmin(ef) <= 0)
  echo "duty: an edge of clk_out was not read; no figure"
  quit 1
end

* ---- the divider's count ----
* ckdiv's rising edges after fb's first rise, up to and with its second
setplot const
let div_count = -1
setplot $tpl
let fb1 = -1
let fb2 = -1
meas tran fb1 when v(fb)=$vms rise=1
meas tran fb2 when v(fb)=$vms rise=2
set sf1 = "$&fb1"
set sf2 = "$&fb2"
setplot const
let tf1 = $sf1
let tf2 = $sf2
if (tf1 > 0) & (tf2 > tf1)
  let n = 0
  let more = 1
  while (more = 1) & (n < 20)
    let m = n + 1
    set ms = "$&m"
    setplot $tpl
    let te = -1
    meas tran te when v(ckdiv)=$vms rise=$ms td=$sf1
    set x1 = "$&te"
    setplot const
    let tk = $x1
    if (tk > tf1) & (tk < tf2)
      let n = n + 1
    else
      let more = 0
    end
  end
  let div_count = n
else
  echo "duty: fewer than two rises of fb by $&tend s; no div_count"
end

* ---- figures ----
setplot const
let clk_rise_ps = 1e12*vecmax(er)
let clk_fall_ps = 1e12*vecmax(ef)
print preset_band preset_code band code corrections
print fout_ghz fout_error_pct ring_mhz
print pulse_min_pct pulse_max_pct high_mean_pct
print strobe_duty_pct strobe_min_pct strobe_max_pct
print s1_duty_pct s2_duty_pct s12_phase_deg
print clk_rise_ps clk_fall_ps
if div_count > 0
  print div_count
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
