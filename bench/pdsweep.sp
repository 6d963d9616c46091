txpll pdsweep: retiming flop against the PFD's branch over a whole reference period
* ------------------------------------------------------------------------------
* pdsweep.sp: retiming flop against the PFD's branch, every skew
* ------------------------------------------------------------------------------
* PFD and retiming flop joined as in txpll_core, up and dn loaded by the pump's switch drives
* as in the pd bench, sign and valid by the logic's input flops. The pump's analog part sits
* behind the switch drives and does not move up's and dn's edges, so it is left out.
* Every point has its own slot of three or four reference periods, and the slots of one
* branch run back to back in one transient. In a slot, pen rises at 3 ns, a first pair
* leaves the sampling flop holding the sign opposite to the one expected, then the measured
* pair is formed with ref first (branch R) or fb first (branch F). Times are from the slot's
* start: ref rises at 10, 30, 50 and 70 ns. The measured fb edge is at 30 ns + s for s > 0
* and at 50 ns + s for s < 0 (s is fb after ref at the sources). In branch R, ref at 30 ns
* opens the pair; in branch F, pen is low across that edge, so fb opens the pair and ref at
* 50 ns closes it. The pair's own lag (fb after ref, -20 to +20 ns) is the skew judged.
* sign is read 1 ns before ref's rise at 50 or 70 ns, after the resync edge at 40 or 60 ns,
* and pen falls 2 ns after that rise, which clears the PFD before the next slot.
* The PFD's net output is late when its first up pulse after 25 ns is wider than its first
* dn pulse.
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

Vdd vdd 0 {vdd}

* ---- ref, fb and pen through kit buf_2 cells, 100 ps edges
* fb and pen are written for each branch by the control section.
Vrefl ref_l 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vfbl  fb_l  0 PWL(0 0 1n 0)
Vpenl pen_l 0 PWL(0 0 1n 0)
xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb  fb_l  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2
xbpen pen_l 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2

* ---- en from the logic's output cell
Ven  en_l  0 {vdd}
xben  en_l  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ---- the detectors
xpfd  vdd 0 pen ref fb up dn txpll_pfd
xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd

* ---- the pump's switch drives (txpll_pump XGU, XIU1, XIU2, XGD, XID1)
xpgu  up en 0 0 vdd vdd pupx sky130_fd_sc_hd__nand2_1
xpiu1 pupx 0 0 vdd vdd pupd sky130_fd_sc_hd__inv_1
xpiu2 pupd 0 0 vdd vdd pupb sky130_fd_sc_hd__inv_1
xpgd  dn en 0 0 vdd vdd pdnb sky130_fd_sc_hd__nand2_1
xpid1 pdnb 0 0 vdd vdd pdnon sky130_fd_sc_hd__inv_1

* ---- the logic's input flops on sign and valid, clocked by ref
xlff ref sign  0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
xlfv ref valid 0 0 vdd vdd lv sky130_fd_sc_hd__dfxtp_1

* ---- wire loads, as in txpll_core
Cw_fb     fb     0 10f
Cw_ref    ref    0 6f
Cw_up     up     0 3f
Cw_dn     dn     0 3f

.save v(ref) v(up) v(dn) v(sign) v(valid) v(lq) v(xbbpd.ck) v(vdd)

.control
set num_threads=1
op
setplot const
let vhi = op1.v(vdd)
let vmid = vhi/2
set vm = "$&vmid"
set vh = "$&vhi"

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

* per point: lag, answers, slot start and the slot's own times (s)
let sv = vector(npt)*0
let lagv = vector(npt)*0
let signv = vector(npt)*0
let pfdv = vector(npt)*0
let slotv = vector(npt)*0
let tfv = vector(npt)*0
let tpv = vector(npt)*0
let tofv = vector(npt)*0
let tnv = vector(npt)*0
let tendv = vector(npt)*0
let ckmin = 1
let settle = 0
let valid_errors = 0
let prep_errors = 0
let logic_errors = 0
let grid_errors = 0

* ---- slots, and the fb and pen waveforms of each branch
let tslot = 0
let k = 0
while k < npt
  if k = nr
    let tslot = 0
  end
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
    let tn = 35e-9
    if tf < 40e-9
      let tn = 30e-9 + (tf - 30e-9)/2
    end
    let lag = tf - 50e-9
  end
  let tend = 72e-9
  if tf < 38.5e-9
    let tend = 52e-9
  end
  let sv[k] = s
  let lagv[k] = lag
  let slotv[k] = tslot
  let tfv[k] = tf
  let tpv[k] = tp
  let tofv[k] = tof
  let tnv[k] = tn
  let tendv[k] = tend
  let tslot = tslot + tend + 8e-9
  let k = k + 1
end

* ---- each branch: one transient, then every point's reads
let b = 0
while b < 2
  if b = 0
    let k0 = 0
    let k1 = nr
  else
    let k0 = nr
    let k1 = npt
  end

  * waveforms: breakpoints of each slot as (time, level) pairs
  set pwfb = "0 0"
  set pwpen = "0 0"
  let k = k0
  while k < k1
    let t0 = slotv[k]
    let tp = tpv[k]
    let tf = tfv[k]
    let tend = tendv[k]
    compose fbt values (t0+tp) (t0+tp+0.1e-9) (t0+tp+10e-9) (t0+tp+10.1e-9) (t0+tf) (t0+tf+0.1e-9) (t0+tf+8e-9) (t0+tf+8.1e-9)
    compose fbv values 0 1 1 0 0 1 1 0
    if b = 0
      compose pent values (t0+3e-9) (t0+3.1e-9) (t0+tend) (t0+tend+0.1e-9)
      compose penv values 0 1 1 0
    else
      let tof = tofv[k]
      let tn = tnv[k]
      compose pent values (t0+3e-9) (t0+3.1e-9) (t0+tof) (t0+tof+0.1e-9) (t0+tn) (t0+tn+0.1e-9) (t0+tend) (t0+tend+0.1e-9)
      compose penv values 0 1 1 0 0 1 1 0
    end
    let j = 0
    while j < length(fbt) + length(pent)
      if j < length(fbt)
        let tw = fbt[j]
        let lv = fbv[j]
      else
        let tw = pent[j - length(fbt)]
        let lv = penv[j - length(fbt)]
      end

      * A time is written with six digits, exact only on a 10 ps grid below 10 us.
      let t11 = 1e11*tw
      if (abs(t11 - floor(t11 + 0.5)) > 1e-3) | (tw >= 9.99995e-6)
        let grid_errors = grid_errors + 1
      end
      set lvs = "0"
      if lv > 0.5
        set lvs = "$vh"
      end
      if j < length(fbt)
        set pwfb = "$pwfb $&tw $lvs"
      else
        set pwpen = "$pwpen $&tw $lvs"
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let tstop = slotv[k1 - 1] + tendv[k1 - 1] + 1e-9
  alter @vfbl[pwl] = [ $pwfb ]
  alter @vpenl[pwl] = [ $pwpen ]

  * run: max step 100 ps, the time step control refines every edge
  tran 5p $&tstop 0 100p
  set tp1 = $curplot

  let k = k0
  while k < k1
    setplot const
    let t0 = slotv[k]
    let tf = tfv[k]
    let tend = tendv[k]
    let lag = lagv[k]
    let br = b
    let ta = t0 + 2.5e-9
    let tb = t0 + 29e-9
    let tsr = t0 + tend - 3e-9
    let tlr = t0 + tend - 0.5e-9
    let td25 = t0 + 25e-9
    let td30 = t0 + 30e-9
    let td35 = t0 + 35e-9
    let td55 = t0 + 55e-9
    let tdk = t0 + 1e-12
    set sa = "$&ta"
    set sb = "$&tb"
    set ssr = "$&tsr"
    set slr = "$&tlr"
    set s25 = "$&td25"
    set s30 = "$&td30"
    set s35 = "$&td35"
    set s55 = "$&td55"
    set sk0 = "$&tdk"
    setplot $tp1

    * reads at fixed times; the last slot's values are deleted first, since a failed measure
    * would keep them
    if k > k0
      unlet v0 vprep sprep sread vread lread upw dnw ckp ckm f40
    end
    meas tran v0 find v(valid) at=$sa
    meas tran vprep find v(valid) at=$sb
    meas tran sprep find v(sign) at=$sb
    meas tran sread find v(sign) at=$ssr
    meas tran vread find v(valid) at=$ssr
    meas tran lread find v(lq) at=$slr
    meas tran upw trig v(up) val=$vm td=$s25 rise=1 targ v(up) val=$vm td=$s25 fall=1
    meas tran dnw trig v(dn) val=$vm td=$s25 rise=1 targ v(dn) val=$vm td=$s25 fall=1
    meas tran ckp trig v(xbbpd.ck) val=$vm td=$sk0 rise=1 targ v(xbbpd.ck) val=$vm td=$sk0 fall=1
    meas tran ckm trig v(xbbpd.ck) val=$vm td=$s25 rise=1 targ v(xbbpd.ck) val=$vm td=$s25 fall=1
    meas tran f40 when v(ref)=$vm fall=1 td=$s35
    set x12 = "1"
    if const.tend > 60e-9
      unlet f60
      meas tran f60 when v(ref)=$vm fall=1 td=$s55
      set x12 = "$&f60"
    end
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
      unlet tsx
      meas tran tsx when v(sign)=$vm cross=1 td=$s30
      set x13 = "$&tsx"
      setplot const
      let tedge = $x11
      if $x13 > $x12
        let tedge = $x12
      end
      let settle = max(settle, $x13 - tedge)
    end

    let skp = 1e12*sv[k]
    let lgp = 1e12*lag
    echo "point $&k: branch $&br, s $&skp ps, lag $&lgp ps, sign late $&late, pfd late $&pfd"
    let k = k + 1
  end
  destroy $tp1
  setplot const
  let b = b + 1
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
if grid_errors = 0
  print disagree_ps clock_high_ps flip_ps sign_settle_ps
  print points disagree_count valid_errors prep_errors logic_errors
else
  echo "pdsweep: $&grid_errors waveform times off the 10 ps grid; no figure is printed"
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
