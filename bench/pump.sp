txpll pump: the pump's net charge a cycle at the detectors' flip skew
* ------------------------------------------------------------------------------
* pump.sp: pump's net charge at the flip, step and gm headroom
* ------------------------------------------------------------------------------
* Bias, DAC (band 16, code 1024), pump, PFD and retiming flop joined as in txpll_core. itail
* is loaded by the ring's own input network (bench/behav/txpll_ring_input.spice, the lines
* of txpll_ring that set itail's voltage), ib_buf by the four duty buffers (txpll_dutybuf,
* data inputs held at the rails, since ib's current depends only on the bias devices), sign
* and valid by the logic's input flops.
* The flip skew is bisected on this whole deck exactly as in the pd bench, so the pump's
* charge is read where the loop settles. The sources stop after the second pair, so v_p
* returns to vref through R. The charge is the integral of (v_p - vref)/R, and I_p R is the
* step of v_p - vref with up held (fb held low in a third run), so
* charge_skew_ps = integral(v_p - vref) dt / step and needs neither R nor C_p. The first
* pair's remainder at 21.9 ns is taken out as v(21.9 ns) tau, with tau read from the same
* decay after 40 ns.
* Prints:
*   charge_skew_ps  the pump's net charge into v_p from the second ref/fb pair at the flip,
*                   over I_p, in ps
*   flip_skew_ps    fb after ref at the PFD's ports at the flip, on this deck
*   step_v          I_p R, the step of v_p - vref with up held
*   tau_ns          R C_p from the decay
*   gm_tail_margin_up_mv, gm_tail_margin_dn_mv
*                   VDS - VDSAT of the gm stage's tails, the lower of the two, with up held
*                   (fb held low) and with dn held (ref held low), at 139 ns
*   gm_out_margin_up_mv, gm_out_margin_dn_mv
*                   the same for the devices that drive itail (XMPO, XMNB)
*   gm_pair_margin_up_mv, gm_pair_margin_dn_mv
*                   the same for the input pair
*   iprop_rest_ua   i_prop at rest (XMPO less XMNB) at the end of the charge run
*   iprop_up_ua, iprop_dn_ua
*                   i_prop less its rest value with up held and with dn held
*   step_dn_v       v_p - vref with dn held
* If the decision at -200 ps is not "early" or at +200 ps not "late", no figure is printed
* and the run fails.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/behav/txpll_ring_input.spice

.param skew = 0
.param refon = 1
.param keepref = 0
.param keepfb = 0

Vdd vdd 0 {vdd}

* ---- reference and divider output
* ref rises at 2 ns and 22 ns, fb at the same times plus skew; each pulse is 10 ns at vdd/2.
* Both stay low after the second pair. refon = 0 holds ref low, so dn stays high.
* keepref and keepfb go on pulsing ref or fb every 20 ns from 42 ns in the held runs: the
* PFD's keepers hold up and dn for about 20 ns at 125 C, and at ff_hot_low a lone up fell
* after 80 ns. Each further edge sets the held output again.
Vrefl ref_p 0 PWL(0 0 2n 0 2.1n {vdd*refon} 12n {vdd*refon} 12.1n 0 22n 0 22.1n {vdd*refon}
+                 32n {vdd*refon} 32.1n 0)
Vrefk ref_l ref_p PULSE(0 {vdd*keepref} 42n 0.1n 0.1n 9.9n 20n)
Vfbl  fb_p  0 PWL(0 0 {2n+skew} 0 {2.1n+skew} {vdd} {12n+skew} {vdd} {12.1n+skew} 0
+                 {22n+skew} 0 {22.1n+skew} {vdd} {32n+skew} {vdd} {32.1n+skew} 0)
Vfbk  fb_l  fb_p  PULSE(0 {vdd*keepfb} 42n 0.1n 0.1n 9.9n 20n)
xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb  fb_l  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2

* ---- settings from the logic's output cells
* en and pen high; band 16 and code 1024: band4 and code10 high, the other bits low. The
* static bits share one buffer per level.
Ven  en_l  0 {vdd}
Vpen pen_l 0 {vdd}
Vhi  hi_l  0 {vdd}
Vlo  lo_l  0 0
xben  en_l  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2
xbpen pen_l 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2
xbhi  hi_l  0 0 vdd vdd hi  sky130_fd_sc_hd__buf_2
xblo  lo_l  0 0 vdd vdd lo  sky130_fd_sc_hd__buf_2

* ---- the blocks, joined as in txpll_core
xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac  vdd 0 en ib_dac lo lo lo lo hi lo lo lo lo lo lo
+     lo lo lo lo hi itail ip_ref txpll_dac
xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump
xpfd  vdd 0 pen ref fb up dn txpll_pfd
xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd

* ---- loads
xring vdd 0 en itail txpll_ring_input
xdb1 vdd 0 en ib_buf vdd 0 dbo1 txpll_dutybuf
xdb2 vdd 0 en ib_buf vdd 0 dbo2 txpll_dutybuf
xdb3 vdd 0 en ib_buf vdd 0 dbo3 txpll_dutybuf
xdb4 vdd 0 en ib_buf vdd 0 dbo4 txpll_dutybuf
xlff ref sign  0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
xlfv ref valid 0 0 vdd vdd lv sky130_fd_sc_hd__dfxtp_1

* ---- wire loads, as in txpll_core
Cw_itail  itail  0 8f
Cw_fb     fb     0 10f
Cw_ref    ref    0 6f
Cw_up     up     0 3f
Cw_dn     dn     0 3f
Cw_ipref  ip_ref 0 5f

.save v(ref) v(fb) v(up) v(dn) v(sign) v(vdd) v(xpump.vp) v(vref)
* gm stage operating points
.save @m.xpump.xmta.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xpump.xmta.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpump.xmtb.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xpump.xmtb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpump.xma.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xpump.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpump.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xpump.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xpump.xmnb.msky130_fd_pr__nfet_01v8[vds]
+ @m.xpump.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpump.xmnb.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
op
setplot const
let vhi = op1.v(vdd)
let vmid = vhi/2
set vm = "$&vmid"

* ---- flip skew, bisected as in the pd bench
let lo = -200e-12
let hi = 200e-12
let sk = 0
let late = 0
let lvl = 0
let bad = 0
let undecided = 0
let i = 0
let nstep = 12
while i < nstep
  if i = 0
    let sk = lo
  end
  if i = 1
    let sk = hi
  end
  if i > 1
    let sk = (lo + hi)/2
  end
  alterparam skew = $&sk
  reset
  tran 5p 33.5n 0 20p
  meas tran s1 find v(sign) at=33.5n
  set ss1 = "$&s1"
  destroy $curplot
  setplot const
  let x1 = $ss1
  let lvl = x1

  * undecided level: the same step again, read just before ref's third rise
  if (x1 > 0.2*vhi) & (x1 < 0.8*vhi)
    reset
    tran 5p 41.8n 0 20p
    meas tran s2 find v(sign) at=41.5n
    set ss2 = "$&s2"
    destroy $curplot
    setplot const
    let x2 = $ss2
    let lvl = x2
    if (x2 > 0.2*vhi) & (x2 < 0.8*vhi)
      let undecided = undecided + 1
      let skp = sk*1e12
      echo "note: sign undecided at skew $&skp ps, level $&x2 V; taken as the nearer rail"
    end
  end

  let late = 0
  if lvl > vmid
    let late = 1
  end
  let skp = sk*1e12
  echo "step $&i: skew $&skp ps at the sources, sign $&lvl V, late $&late"
  if i = 0
    if late = 1
      let bad = 1
      echo "pump: sign is late with fb 200 ps early: no flip inside the bracket"
    end
  end
  if i = 1
    if late = 0
      let bad = 1
      echo "pump: sign is early with fb 200 ps late: no flip inside the bracket"
    end
  end
  if i > 1
    if late = 1
      let hi = sk
    else
      let lo = sk
    end
  end
  let i = i + 1
end

* ---- net charge of the second pair at the flip
* Integral of v_p - vref from 21.9 ns, less the first pair's rest, on to 140 ns (6 R C_p
* after the pair). Max step 10 ps: at tt the net charge read 16.6, 18.5, 10.7 and 32.1 ps at
* 5, 10, 20 and 50 ps, and at 50 ps the PFD fired a second up pulse 0.5 ns after the first
* pair's reset at ff_cold with the kit buffers extracted, which 10 to 40 ps steps do not.
let sk = (lo + hi)/2
alterparam skew = $&sk
reset
tran 5p 140n 0 10p
meas tran pskew trig v(ref) val=$vm td=20n rise=1 targ v(fb) val=$vm td=20n rise=1
let ep = v(xpump.vp) - v(vref)
meas tran qa integ ep from=21.9n to=140n
meas tran qb integ ep from=40n to=140n
meas tran ea find ep at=21.9n
meas tran eb find ep at=40n
let ipr = abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[id])
meas tran iprest find ipr at=139n
set siprest = "$&iprest"
set spk = "$&pskew"
set sqa = "$&qa"
set sqb = "$&qb"
set sea = "$&ea"
set seb = "$&eb"
destroy $curplot

* ---- full-pulse step: fb held low, so up stays high from ref's first rise
* The held runs read every figure at 250 ps of maximum step as at 100 ps (tt).
alterparam skew = 1u
alterparam keepref = 1
reset
tran 20p 140n 0 250p
let ep = v(xpump.vp) - v(vref)
meas tran stp find ep at=139n
meas tran stpm find ep at=130n
set sst = "$&stp"
set sstm = "$&stpm"
let mta = abs(@m.xpump.xmta.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmta.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mtb = abs(@m.xpump.xmtb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmtb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mpa = abs(@m.xpump.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mpb = abs(@m.xpump.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mpo = abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mnb = abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
let ipr = abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[id])
meas tran mtau find mta at=139n
set smtau = "$&mtau"
meas tran mtbu find mtb at=139n
set smtbu = "$&mtbu"
meas tran mpau find mpa at=139n
set smpau = "$&mpau"
meas tran mpbu find mpb at=139n
set smpbu = "$&mpbu"
meas tran mpou find mpo at=139n
set smpou = "$&mpou"
meas tran mnbu find mnb at=139n
set smnbu = "$&mnbu"
meas tran ipru find ipr at=139n
set sipru = "$&ipru"
destroy $curplot

* ---- dn held: ref held low, fb's first rise sets dn
alterparam skew = 0
alterparam refon = 0
alterparam keepref = 0
alterparam keepfb = 1
reset
tran 20p 140n 0 250p
let ep = v(xpump.vp) - v(vref)
meas tran stpd find ep at=139n
meas tran stpdm find ep at=130n
set sstd = "$&stpd"
set sstdm = "$&stpdm"
let mta = abs(@m.xpump.xmta.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmta.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mtb = abs(@m.xpump.xmtb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmtb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mpa = abs(@m.xpump.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mpb = abs(@m.xpump.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mpo = abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mnb = abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
let ipr = abs(@m.xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xpump.xmnb.msky130_fd_pr__nfet_01v8[id])
meas tran mtad find mta at=139n
set smtad = "$&mtad"
meas tran mtbd find mtb at=139n
set smtbd = "$&mtbd"
meas tran mpad find mpa at=139n
set smpad = "$&mpad"
meas tran mpbd find mpb at=139n
set smpbd = "$&mpbd"
meas tran mpod find mpo at=139n
set smpod = "$&mpod"
meas tran mnbd find mnb at=139n
set smnbd = "$&mnbd"
meas tran iprd find ipr at=139n
set siprd = "$&iprd"
destroy $curplot
setplot const

* ---- figures
if bad = 0
  let flip_skew_ps = 1e12*$spk
  let src_skew_ps = 1e12*sk
  print flip_skew_ps src_skew_ps
  echo "pump: $&undecided undecided reads in the flip search"
  let tau = $sqb/$seb
  let qr = $sqa - $sea*tau
  let step_v = $sst
  let settle = abs($sst - $sstm)/step_v
  if (step_v > 0.02) & (settle < 0.01) & (tau > 5e-9) & (tau < 50e-9)
    let charge_skew_ps = 1e12*abs(qr)/step_v
    let charge_signed_ps = 1e12*qr/step_v
    let tau_ns = 1e9*tau
    print charge_skew_ps charge_signed_ps step_v tau_ns
  else
    echo "pump: step $&step_v V, settling $&settle, tau $&tau s out of range; charge_skew_ps not printed"
  end
else
  echo "pump: no flip inside +-200 ps; no figure is printed"
end

* ---- gm stage headroom and i_prop, up and dn held
* (a + b - abs(a - b))/2 is the lower of a and b, in V; 500 of it is in mV
let settle_up = abs($sst - $sstm)/abs($sst)
let settle_dn = abs($sstd - $sstdm)/abs($sstd)
if (settle_up < 0.01) & (settle_dn < 0.01)
  let gm_tail_margin_up_mv = 500*($smtau + $smtbu - abs($smtau - $smtbu))
  let gm_tail_margin_dn_mv = 500*($smtad + $smtbd - abs($smtad - $smtbd))
  let gm_out_margin_up_mv = 500*($smpou + $smnbu - abs($smpou - $smnbu))
  let gm_out_margin_dn_mv = 500*($smpod + $smnbd - abs($smpod - $smnbd))
  let gm_pair_margin_up_mv = 500*($smpau + $smpbu - abs($smpau - $smpbu))
  let gm_pair_margin_dn_mv = 500*($smpad + $smpbd - abs($smpad - $smpbd))
  print gm_tail_margin_up_mv gm_tail_margin_dn_mv gm_out_margin_up_mv gm_out_margin_dn_mv
  print gm_pair_margin_up_mv gm_pair_margin_dn_mv
  let iprop_rest_ua = 1e6*$siprest
  let iprop_up_ua = 1e6*($sipru - $siprest)
  let iprop_dn_ua = 1e6*($siprd - $siprest)
  let step_dn_v = $sstd
  print iprop_rest_ua iprop_up_ua iprop_dn_ua step_dn_v
else
  echo "pump: held v_p moved by $&settle_up (up) and $&settle_dn (dn) of its step from 130 to 139 ns; no margin printed"
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
