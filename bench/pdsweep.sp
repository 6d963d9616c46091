txpll pdsweep: retiming flop against the PFD's branch over a whole reference period
* ------------------------------------------------------------------------------
* pdsweep.sp: retiming flop against the PFD's branch, every skew
* ------------------------------------------------------------------------------
* PFD, pump and retiming flop joined as in txpll_core, with the loads of the pd bench. One
* short run for each point: a first pair leaves the sampling flop holding the sign opposite
* to the one expected, then the measured pair is formed with ref first (branch R) or fb
* first (branch F). ref rises at 10, 30, 50 and 70 ns. The measured fb edge is at 30 ns + s
* for s > 0 and at 50 ns + s for s < 0 (s is fb after ref at the sources). In branch R, ref
* at 30 ns opens the pair; in branch F, pen is low across that edge, so fb opens the pair
* and ref at 50 ns closes it. The pair's own lag (fb after ref, -20 to +20 ns) is the skew
* judged.
* sign is read 1 ns before ref's rise at 50 or 70 ns, after the resync edge at 40 or 60 ns.
* The
* PFD's net output is late when its first up pulse after 25 ns is wider than its first dn
* pulse.
* Branch F at 0 < s < 0.5 ns is not formed: pen would have to rise within the gap between
* ref's edge and fb's.
* Prints:
*   disagree_ps     widest |lag - flip| among points outside +-50 ps of the flip where sign
*                   disagrees with the PFD; 0 when none
*   clock_high_ps   the sampling clock's shortest high time (prep and measured decisions)
*   flip_ps         the PFD's flip: midpoint of the closest lags within +-1 ns that the
*                   PFD reads early and late; sign is not used, so a disagreeing point
*                   cannot move it
*   sign_settle_ps  the longest delay from ref's fall to sign's change (vdd/2 crossings)
*   points, disagree_count, valid_errors, prep_errors, logic_errors (counts)

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- point parameters (set by alterparam)
.param tprep = 7n
.param tfb   = 30.5n
.param toff  = 75n
.param ton   = 76n

Vdd vdd 0 {vdd}

* ---- ref, fb and pen through kit buf_2 cells, 100 ps edges
Vrefl ref_l 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vfbl  fb_l  0 PWL(0 0 {tprep} 0 {tprep+0.1n} {vdd} {tprep+10n} {vdd} {tprep+10.1n} 0
+                 {tfb} 0 {tfb+0.1n} {vdd} {tfb+8n} {vdd} {tfb+8.1n} 0)
Vpenl pen_l 0 PWL(0 0 3n 0 3.1n {vdd} {toff} {vdd} {toff+0.1n} 0 {ton} 0 {ton+0.1n} {vdd})
xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb  fb_l  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2
xbpen pen_l 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2

* ---- static settings: en high, band 16, code 1024
Ven  en_l  0 {vdd}
Vhi  hi_l  0 {vdd}
Vlo  lo_l  0 0
xben  en_l  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2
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
* The ring's tail input: its diode-connected NMOS.
XMTAIL itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* The four duty buffers' PMOS diodes on ib_buf.
XMBUF ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The logic's input flops on sign and valid, clocked by ref.
xlff ref sign  0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
xlfv ref valid 0 0 vdd vdd lv sky130_fd_sc_hd__dfxtp_1
* Wire loads, as in txpll_core.
Cw_itail  itail  0 8f
Cw_fb     fb     0 10f
Cw_ref    ref    0 6f
Cw_up     up     0 3f
Cw_dn     dn     0 3f
Cw_ipref  ip_ref 0 5f

.save v(ref) v(up) v(dn) v(sign) v(valid) v(lq) v(xbbpd.ck) v(vdd)

.control
set num_threads=1
op
setplot const
let vhi = op1.v(vdd)
let vmid = vhi/2
set vm = "$&vmid"

* ---- points: skew s (fb after ref at the sources) and branch (0 = R, 1 = F)
compose sr values (-10e-9) (-9e-9) (-8e-9) (-7e-9) (-6e-9) (-5e-9) (-4e-9) (-3e-9) (-2e-9)
+ (-1e-9) (-500e-12) (-200e-12) (-100e-12) (-50e-12) (-20e-12) 20e-12 50e-12 100e-12
+ 200e-12 500e-12 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9
compose sf values (-10e-9) (-9e-9) (-8e-9) (-7e-9) (-6e-9) (-5e-9) (-4e-9) (-3e-9) (-2e-9)
+ (-1e-9) (-500e-12) (-200e-12) (-100e-12) (-50e-12) (-20e-12) 500e-12
+ 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9
let nr = length(sr)
let nf = length(sf)
let npt = nr + nf
let lagv = vector(npt)*0
let signv = vector(npt)*0
let pfdv = vector(npt)*0
let ckmin = 1
let settle = 0
let valid_errors = 0
let prep_errors = 0
let logic_errors = 0
let k = 0

while k < npt
  * point setup
  if k < nr
    let br = 0
    let s = sr[k]
  else
    let br = 1
    let s = sf[k - nr]
  end
  if s > 0
    let tf = 30e-9 + s
  else
    let tf = 50e-9 + s
  end
  if br = 0
    let tp = 7e-9
    let tof = 75e-9
    let tn = 76e-9
    let lag = tf - 30e-9
  else
    let tp = 13e-9
    let tof = 15e-9
    let tn = 30e-9 + 5e-9
    if tf < 40e-9
      let tn = 30e-9 + (tf - 30e-9)/2
    end
    let lag = tf - 50e-9
  end
  let lagv[k] = lag
  let tend = 72e-9
  if tf < 38.5e-9
    let tend = 52e-9
  end
  let tsr = tend - 3e-9
  let tlr = tend - 0.5e-9
  alterparam tprep = $&tp
  alterparam tfb = $&tf
  alterparam toff = $&tof
  alterparam ton = $&tn
  reset

  * run: to 2 ns after the logic's edge that follows the resync; max step 100 ps, the time
  * step control refines every edge
  tran 5p $&tend 0 100p

  * reads at fixed times
  meas tran v0 find v(valid) at=2.5n
  meas tran vprep find v(valid) at=29n
  meas tran sprep find v(sign) at=29n
  meas tran sread find v(sign) at=$&tsr
  meas tran vread find v(valid) at=$&tsr
  meas tran lread find v(lq) at=$&tlr
  meas tran upw trig v(up) val=$vm td=25n rise=1 targ v(up) val=$vm td=25n fall=1
  meas tran dnw trig v(dn) val=$vm td=25n rise=1 targ v(dn) val=$vm td=25n fall=1
  meas tran ckp trig v(xbbpd.ck) val=$vm rise=1 targ v(xbbpd.ck) val=$vm fall=1
  meas tran ckm trig v(xbbpd.ck) val=$vm td=25n rise=1 targ v(xbbpd.ck) val=$vm td=25n fall=1
  meas tran f40 when v(ref)=$vm fall=1 td=35n
  set x12 = "1"
  if tend > 60e-9
    meas tran f60 when v(ref)=$vm fall=1 td=55n
    set x12 = "$&f60"
  end
  set tp1 = $curplot
  set x1 = "$&v0"
  set x2 = "$&vprep"
  set x3 = "$&sprep"
  set x4 = "$&sread"
  set x5 = "$&vread"
  set x6 = "$&lread"
  set x7 = "$&upw"
  set x8 = "$&dnw"
  set x9 = "$&ckp"
  set x10 = "$&ckm"
  set x11 = "$&f40"
  setplot const
  let late = 0
  if $x4 > vmid
    let late = 1
  end
  let pfd = 0
  if $x7 > $x8
    let pfd = 1
  end
  let signv[k] = late
  let pfdv[k] = pfd
  let ckmin = min(ckmin, min($x9, $x10))

  * valid: low after pen, high after the measured decision
  if $x1 > vmid
    let valid_errors = valid_errors + 1
  end
  if $x5 < vmid
    let valid_errors = valid_errors + 1
  end
  if br = 0
    if $x2 < vmid
      let valid_errors = valid_errors + 1
    end
  else
    if $x2 > vmid
      let valid_errors = valid_errors + 1
    end
  end

  * prep: sign opposite to the branch's answer before the measured pair
  let prep_late = 0
  if $x3 > vmid
    let prep_late = 1
  end
  if prep_late <> br
    let prep_errors = prep_errors + 1
  end

  * the logic's flop takes sign at ref's rise
  let llate = 0
  if $x6 > vmid
    let llate = 1
  end
  if llate <> late
    let logic_errors = logic_errors + 1
  end

  * sign's change after its resync edge, where it changed
  if prep_late <> late
    setplot $tp1
    meas tran tsx when v(sign)=$vm cross=1 td=30n
    set x13 = "$&tsx"
    setplot const
    let tedge = $x11
    if $x13 > $x12
      let tedge = $x12
    end
    let settle = max(settle, $x13 - tedge)
  end

  let skp = 1e12*s
  let lgp = 1e12*lag
  echo "point $&k: branch $&br, s $&skp ps, lag $&lgp ps, sign late $&late, pfd late $&pfd"
  destroy $tp1
  let k = k + 1
end

* ---- flip: the PFD's closest early and late points within +-1 ns
let lo = -1e-9
let hi = 1e-9
let k = 0
while k < npt
  if abs(lagv[k]) <= 1e-9
    if pfdv[k] = 1
      let hi = min(hi, lagv[k])
    else
      let lo = max(lo, lagv[k])
    end
  end
  let k = k + 1
end
let flip = (lo + hi)/2

* ---- disagreement outside +-50 ps of the flip
let worst = 0
let disagree_count = 0
let k = 0
while k < npt
  if signv[k] <> pfdv[k]
    if abs(lagv[k] - flip) > 50e-12
      let disagree_count = disagree_count + 1
      let worst = max(worst, abs(lagv[k] - flip))
    end
  end
  let k = k + 1
end

let disagree_ps = 1e12*worst
let clock_high_ps = 1e12*ckmin
let flip_ps = 1e12*flip
let sign_settle_ps = 1e12*settle
let points = npt
print disagree_ps clock_high_ps flip_ps sign_settle_ps
print points disagree_count valid_errors prep_errors logic_errors
.endc
.end
