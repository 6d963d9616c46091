txpll pd: the ref-fb skew at which the retiming flop's decision flips, PFD and pump as its neighbours
* PFD, pump and retiming flop (txpll_pfd, txpll_pump, txpll_bbpd) joined as in txpll_core,
* with their real loads: the pump's gm output into the ring's tail input, the bias and the
* DAC (band 16, code 1024) feeding ib and ip_ref, the wire loads Cw_* of txpll_core, and the
* logic's input flops (kit dfxtp_1 cells, clocked by ref) on sign and valid.
* ref and fb: two 50 MHz sources with 100 ps edges, each through a kit buf_2 (the reference
* input's and the divider's output stage); fb's source lags ref's by the parameter skew.
* Within one run (one mismatch sample) the skew is bisected from -200/+200 ps down to a
* bracket under 0.5 ps (alterparam + reset). Each step runs two reference cycles and reads
* sign's settled level 4 ns after ref's second falling edge (the resync edge); sign high
* means fb was late. The first cycle starts the dynamic nodes of the PFD and the flop from
* real edges rather than from the operating point (a version of this deck that also read
* the first cycle saw that decision flip later, above +25 ps at the sources, tt). Near the
* flip the first cycle decides "early", so the flip found is the one after an early
* decision. A separate run at tt, nominal devices, with fb's first edge 200 ps early or late
* and its second swept, flipped between +22 and +23 ps after an early decision and between
* +20 and +21 ps after a late one (source skew): a hysteresis of 1 to 3 ps that the loop
* dithers across, not measured by this bench. A level between 20% and 80% of vdd is read again just before the
* next rising edge of ref; if still between, the nearer rail is taken and a note printed.
* Prints:
*   offset_ps     |flip_skew_ps|: the static phase error the loop settles to
*   flip_skew_ps  fb after ref at the PFD's ports (ref and fb nets) at the flip, signed
*   src_skew_ps   the source skew at the flip (the ports add the buffers' unequal loads)
*   up_ps, dn_ps  the PFD's up and dn pulse widths at the flip (vdd/2 crossings)
*   charge_skew_ps  the pump's net charge into v_p from the second ref/fb pair at the flip,
*                 over I_p, in ps
* The sources stop after the second pair, so v_p returns to vref through R. The charge is
* the integral of (v_p - vref)/R, and I_p R is the step of v_p - vref with up held (fb held
* low in a third run), so charge_skew_ps = integral(v_p - vref) dt / step and needs neither R
* nor C_p. The first pair's remainder at 21.9 ns is taken out as v(21.9 ns) tau, with tau
* read from the same decay after 40 ns.
* If the decision at -200 ps is not "early" or at +200 ps not "late", no figure is printed
* and the run fails.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param skew = 0

Vdd vdd 0 {vdd}

* ---- reference and divider output: 50 MHz, 100 ps edges, through kit buf_2 cells ----
* ref rises at 2 ns and 22 ns; fb at the same times plus skew. Each pulse is 10 ns at vdd/2.
* Both stay low after the second pair.
Vrefl ref_l 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
Vfbl  fb_l  0 PWL(0 0 {2n+skew} 0 {2.1n+skew} {vdd} {12n+skew} {vdd} {12.1n+skew} 0
+                 {22n+skew} 0 {22.1n+skew} {vdd} {32n+skew} {vdd} {32.1n+skew} 0)
xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb  fb_l  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2

* ---- settings from the logic, each through a kit buf_2 standing for its output cell ----
* en and pen high (running); band 16 and code 1024 (mid-range): band4 and code10 high, the
* other bits low. The static bits share one buffer per level (DC inputs: the shared load
* only slows an edge that never comes).
Ven  en_l  0 {vdd}
Vpen pen_l 0 {vdd}
Vhi  hi_l  0 {vdd}
Vlo  lo_l  0 0
xben  en_l  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2
xbpen pen_l 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2
xbhi  hi_l  0 0 vdd vdd hi  sky130_fd_sc_hd__buf_2
xblo  lo_l  0 0 vdd vdd lo  sky130_fd_sc_hd__buf_2

* ---- the blocks, joined as in txpll_core ----
xbias vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac  vdd 0 en ib_dac lo lo lo lo hi lo lo lo lo lo lo
+     lo lo lo lo hi itail ip_ref txpll_dac
xpump vdd 0 en ib_pump ip_ref up dn vref itail txpll_pump
xpfd  vdd 0 pen ref fb up dn txpll_pfd
xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd

* Stands for the ring's tail input (txpll_ring is not yet in the project): its
* diode-connected NMOS, W=4 L=0.5, which puts itail 0.6 to 1.0 V above vss at about 100 uA.
XMTAIL itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* Stands for the four duty buffers' PMOS diodes on ib_buf (they are not in this bench), so
* that the bias's ib_buf output sinks 20 uA from vdd as in the core rather than floating.
XMBUF ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* The logic's input flops: sign and valid into kit dfxtp_1 cells clocked by ref (the logic's clock).
xlff ref sign 0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
xlfv ref valid 0 0 vdd vdd lv sky130_fd_sc_hd__dfxtp_1

* Wire loads: the same estimates as in txpll_core.
Cw_itail  itail  0 8f
Cw_fb     fb     0 10f
Cw_ref    ref    0 6f
Cw_up     up     0 3f
Cw_dn     dn     0 3f
Cw_ipref  ip_ref 0 5f

.save v(ref) v(fb) v(up) v(dn) v(sign) v(vdd) v(xpump.vp) v(vref)

.control
set num_threads=1
op
setplot const
let vhi = op1.v(vdd)
let vmid = vhi/2
set vm = "$&vmid"
* Bracket and search state (seconds). i = 0 and 1 check the bracket's ends, then bisection.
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
  * Two ref cycles, max step 20 ps (fixed step count): the flip point at the ports agrees
  * with runs at 10 ps and 2 ps within 0.1 ps at tt.
  tran 5p 41.8n 0 20p
  * sign after the second resync edge (ref falls at 32 ns), and just before the third
  * rising edge; the port skew of the second cycle (both edges always come).
  meas tran s1 find v(sign) at=36n
  meas tran s2 find v(sign) at=41.5n
  meas tran pk trig v(ref) val=$vm td=20n rise=1 targ v(fb) val=$vm td=20n rise=1
  set ss1 = "$&s1"
  set ss2 = "$&s2"
  set spk = "$&pk"
  setplot const
  let x1 = $ss1
  let x2 = $ss2
  let pkp = 1e12*$spk
  let lvl = x1
  if (x1 > 0.2*vhi) & (x1 < 0.8*vhi)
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
  echo "step $&i: skew $&skp ps at the sources, $&pkp ps at the ports, sign $&lvl V, late $&late"
  if i = 0
    if late = 1
      let bad = 1
      echo "pd: sign is late with fb 200 ps early: no flip inside the bracket"
    end
  end
  if i = 1
    if late = 0
      let bad = 1
      echo "pd: sign is early with fb 200 ps late: no flip inside the bracket"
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

* At the flip point (middle of the last bracket): port skew and the PFD's pulse widths.
let sk = (lo + hi)/2
alterparam skew = $&sk
reset
* Max step 10 ps here: the pulse widths move by 3 ps between 20 ps and 10 ps steps, and by
* under 1 ps between 10 ps and 2 ps (tt).
tran 5p 41.8n 0 10p
* ref and fb edges of the second cycle at the ports; both always toggle.
meas tran pskew trig v(ref) val=$vm td=20n rise=1 targ v(fb) val=$vm td=20n rise=1
* up and dn pulses of the second cycle: measured only where each rises and falls in 20-30 ns.
meas tran upmax max v(up) from=20n to=30n
meas tran dnmax max v(dn) from=20n to=30n
meas tran upend find v(up) at=30n
meas tran dnend find v(dn) at=30n
set spk = "$&pskew"
set sum = "$&upmax"
set sdm = "$&dnmax"
set sue = "$&upend"
set sde = "$&dnend"
set tp = $curplot
setplot const
let okup = 0
let okdn = 0
if ($sum > vmid) & ($sue < vmid)
  let okup = 1
end
if ($sdm > vmid) & ($sde < vmid)
  let okdn = 1
end
set suw = "0"
set sdw = "0"
setplot $tp
if const.okup = 1
  meas tran upw trig v(up) val=$vm td=20n rise=1 targ v(up) val=$vm td=20n fall=1
  set suw = "$&upw"
end
if const.okdn = 1
  meas tran dnw trig v(dn) val=$vm td=20n rise=1 targ v(dn) val=$vm td=20n fall=1
  set sdw = "$&dnw"
end
* Net charge of the second pair at the same skew: integral of v_p - vref from 21.9 ns, less
* the first pair's rest. On to 140 ns (6 R C_p after the pair); a max step of 50 ps
* reads within 1 ps of 10 ps (tt, skew 0) in half the time.
reset
tran 5p 140n 0 50p
let ep = v(xpump.vp) - v(vref)
meas tran qa integ ep from=21.9n to=140n
meas tran qb integ ep from=40n to=140n
meas tran ea find ep at=21.9n
meas tran eb find ep at=40n
set sqa = "$&qa"
set sqb = "$&qb"
set sea = "$&ea"
set seb = "$&eb"
* full-pulse step: fb held low, so up stays high from ref's first rise; settled at 140 ns
alterparam skew = 1u
reset
tran 20p 140n 0 100p
let ep = v(xpump.vp) - v(vref)
meas tran stp find ep at=139n
meas tran stpm find ep at=130n
set sst = "$&stp"
set sstm = "$&stpm"
setplot const
if bad = 0
  let flip_skew_ps = 1e12*$spk
  let offset_ps = abs(flip_skew_ps)
  let src_skew_ps = 1e12*sk
  let bracket_ps = 1e12*(hi - lo)
  print offset_ps flip_skew_ps src_skew_ps
  echo "pd: flip bracketed within $&bracket_ps ps (source skew); $&undecided undecided reads"
  if okup = 1
    let up_ps = 1e12*$suw
    print up_ps
  else
    echo "pd: no whole up pulse in the second cycle; up_ps not printed"
  end
  if okdn = 1
    let dn_ps = 1e12*$sdw
    print dn_ps
  else
    echo "pd: no whole dn pulse in the second cycle; dn_ps not printed"
  end
  let tau = $sqb/$seb
  let qr = $sqa - $sea*tau
  let step_v = $sst
  let settle = abs($sst - $sstm)/step_v
  if (step_v > 0.02) & (settle < 0.01) & (tau > 5e-9) & (tau < 50e-9)
    let charge_skew_ps = 1e12*abs(qr)/step_v
    let tau_ns = 1e9*tau
    print charge_skew_ps step_v tau_ns
  else
    echo "pd: step $&step_v V, settling $&settle, tau $&tau s out of range; charge_skew_ps not printed"
  end
else
  echo "pd: no flip inside +-200 ps; no figure is printed"
end
.endc
.end
