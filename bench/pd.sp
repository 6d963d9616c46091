txpll pd: the ref-fb skew at which the retiming flop's decision flips
* ------------------------------------------------------------------------------
* pd.sp: flip skew of PFD and retiming flop, bisected
* ------------------------------------------------------------------------------
* PFD and retiming flop (txpll_pfd, txpll_bbpd) joined as in txpll_core. up and dn are
* loaded by the pump's input devices: its switch drives exactly as in txpll_pump, two nand2
* with en and three inverters. The steering switches' gates behind them (about 1 fF each,
* two stages from up and dn) and the pump's analog part are left out, because they do not
* move up's and dn's edges; the pump bench finds the same flip on the whole deck. ref, sign
* and valid are loaded by the logic's input flops.
* ref and fb: two 50 MHz sources with 100 ps edges, each through a kit buf_2 (the reference
* input's and the divider's output stage); fb's source lags ref's by the parameter skew.
* Within one run (one mismatch sample) the skew is bisected from -200/+200 ps down to a
* bracket under 0.5 ps (alterparam + reset). Each step runs two reference cycles and ends
* 1.5 ns after ref's second falling edge (the resync edge at 32 ns), where sign's level is
* read; sign high means fb was late. The first cycle starts the dynamic nodes of the PFD and
* the flop from real edges rather than from the operating point, so the flip found is the
* one after an early decision (a hysteresis of 1 to 3 ps at tt, not measured here). A level
* between 20% and 80% of vdd is read again just before the next rising edge of ref, from a
* rerun of that step to 41.8 ns; if still between, the nearer rail is taken and a note
* printed.
* Prints:
*   offset_ps     |flip_skew_ps|: the static phase error the loop settles to
*   flip_skew_ps  fb after ref at the PFD's ports (ref and fb nets) at the flip, signed
*   src_skew_ps   the source skew at the flip (the ports add the buffers' unequal loads)
*   up_ps, dn_ps  the PFD's up and dn pulse widths at the flip (vdd/2 crossings)
* If the decision at -200 ps is not "early" or at +200 ps not "late", no figure is printed
* and the run fails.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param skew = 0

Vdd vdd 0 {vdd}

* ---- reference and divider output
* ref rises at 2 ns and 22 ns, fb at the same times plus skew; each pulse is 10 ns at vdd/2.
Vrefl ref_l 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
Vfbl  fb_l  0 PWL(0 0 {2n+skew} 0 {2.1n+skew} {vdd} {12n+skew} {vdd} {12.1n+skew} 0
+                 {22n+skew} 0 {22.1n+skew} {vdd} {32n+skew} {vdd} {32.1n+skew} 0)
xbref ref_l 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbfb  fb_l  0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2

* ---- en and pen from the logic's output cells
Ven  en_l  0 {vdd}
Vpen pen_l 0 {vdd}
xben  en_l  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2
xbpen pen_l 0 0 vdd vdd pen sky130_fd_sc_hd__buf_2

* ---- the detectors
xpfd  vdd 0 pen ref fb up dn txpll_pfd
xbbpd vdd 0 pen ref up dn sign valid txpll_bbpd

* ---- the pump's switch drives (txpll_pump XGU, XIU1, XIU2, XGD, XID1)
xpgu  up en 0 0 vdd vdd pupx sky130_fd_sc_hd__nand2_1
xpiu1 pupx 0 0 vdd vdd pupd sky130_fd_sc_hd__inv_1
xpiu2 pupd 0 0 vdd vdd pupb sky130_fd_sc_hd__inv_1
xpgd  dn en 0 0 vdd vdd pdnb sky130_fd_sc_hd__nand2_1
xpid1 pdnb 0 0 vdd vdd pdnon sky130_fd_sc_hd__inv_1


* ---- the logic's input flops, clocked by ref
xlff ref sign  0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
xlfv ref valid 0 0 vdd vdd lv sky130_fd_sc_hd__dfxtp_1

* ---- wire loads, as in txpll_core
Cw_fb     fb     0 10f
Cw_ref    ref    0 6f
Cw_up     up     0 3f
Cw_dn     dn     0 3f

.save v(ref) v(fb) v(up) v(dn) v(sign) v(vdd)

.control
set num_threads=1
op
setplot const
let vhi = op1.v(vdd)
let vmid = vhi/2
set vm = "$&vmid"

* ---- bisection state (seconds): steps 0 and 1 check the bracket's ends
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

  * Max step 20 ps (fixed step count): the flip point at the ports agrees with runs at
  * 10 ps and 2 ps within 0.1 ps at tt.
  tran 5p 33.5n 0 20p
  meas tran s1 find v(sign) at=33.5n
  meas tran pk trig v(ref) val=$vm td=20n rise=1 targ v(fb) val=$vm td=20n rise=1
  set ss1 = "$&s1"
  set spk = "$&pk"
  destroy $curplot
  setplot const
  let x1 = $ss1
  let pkp = 1e12*$spk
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

* ---- the flip point: port skew and the PFD's pulse widths
let sk = (lo + hi)/2
alterparam skew = $&sk
reset
* Max step 10 ps here: the pulse widths move by 3 ps between 20 ps and 10 ps steps, and by
* under 1 ps between 10 ps and 2 ps (tt).
tran 5p 30.5n 0 10p
meas tran pskew trig v(ref) val=$vm td=20n rise=1 targ v(fb) val=$vm td=20n rise=1

* up and dn of the second cycle, measured only where each rises and falls in 20 to 30 ns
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
setplot const

* ---- figures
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
else
  echo "pd: no flip inside +-200 ps; no figure is printed"
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
