txpll tune: clk_out frequency at every band, codes 0 and 2047; start from en; pump at rest (R4)
* ------------------------------------------------------------------------------
* tune.sp: tuning range, band overlap and start time of the oscillator
* ------------------------------------------------------------------------------
* Oscillator core, DAC, pump at rest (up = dn = 0) and bias, with the divider's input and
* the output buffers into 50 fF as loads (bench/tune_fixture.spice). Prints
* fout_min_ghz (lowest band, code 0), fout_max_ghz (highest band, code 2047), overlap_pct
* (least overlap of adjacent bands, as a share of the narrower band), the pump's standing
* current at band 0, code 0, from the first operating point (iprop_standing_ua), and start_ns.
*
* Two transient passes come first, code 0 and code 2047 (set before each pass, so the code array
* is at its operating point from t = 0). In each pass the band counts up from 0 to 31, one band
* every Ts = 12 ns after a first 10 ns for the ring to start: the band bits are square waves
* of period 2^(k+1) Ts. The frequency of each band is taken over 5, 7, 9 or 11 clk_out
* periods (bands 0-7, 8-15, 16-23, 24-31: as many as fit in a step) from 2 ns after its edge
* (the tail node settles within 1 ns of a band switch; the DAC's units are steered, so a band
* switch does not disturb its mirror gates).
* A measure that fails, or periods that run into the next band, leave no figure.
*
* start_ns is taken last, in its own transient at band 0, code 0, with the band counter held
* low: en's source steps at 2 ns from standby and the run ends 100 ns later. The settled
* period is band 0's in the code 0 pass, where en is high from the operating point. A period
* taken 30 ns after en is not settled, because the ring still runs fast and drifts while the
* DAC's wake one-shot (about 0.35 us after en's edge) is on. start_ns runs from en's buffer
* output crossing 50% to the end of the first clk_out period within 5% of the settled one that
* is followed by three more that are.
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* The pump's output current into the tail node (simulator current probe, R4).
.probe i(xpump,9)
* Only what the measures read is kept (the run is several times faster in memory).
.save v(clk_out) v(vdd) v(en)

* Band counter: bit k high from 10 ns + 2^k Ts, for 2^k Ts, every 2^(k+1) Ts (Ts = 12 ns).
vband0 band0_l 0 PULSE(0 {vdd} 21.95n  100p 100p 11.9n  24n)
vband1 band1_l 0 PULSE(0 {vdd} 33.95n  100p 100p 23.9n  48n)
vband2 band2_l 0 PULSE(0 {vdd} 57.95n  100p 100p 47.9n  96n)
vband3 band3_l 0 PULSE(0 {vdd} 105.95n 100p 100p 95.9n  192n)
vband4 band4_l 0 PULSE(0 {vdd} 201.95n 100p 100p 191.9n 384n)
* Code bits: all low or all high in a pass (0 or 2047), set by alter.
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
* The pump's standing current, band 0 code 0, from this operating point (R4).
let ipr = -1e6*"xpump:itail#branch"
set sp = "$&ipr"
setplot const
let iprop = $sp
let vhi = op1.v(vdd)
let vm = vhi/2
set vms = "$&vm"
* A failed measure leaves no vector in its own plot: these sentinels (in const) are read.
let ta = -1
let tb = -1
let c = 0
while c < 2
  let vc = vhi*c
  alter vcode0 dc = $&vc
  alter vcode1 dc = $&vc
  alter vcode2 dc = $&vc
  alter vcode3 dc = $&vc
  alter vcode4 dc = $&vc
  alter vcode5 dc = $&vc
  alter vcode6 dc = $&vc
  alter vcode7 dc = $&vc
  alter vcode8 dc = $&vc
  alter vcode9 dc = $&vc
  alter vcode10 dc = $&vc
  tran 5p 394n 0 33p
  let fp = vector(32)
  let badp = 0
  let b = 0
  while b < 32
    let tw = 10e-9 + 12e-9*b + 2e-9
    let tend = 10e-9 + 12e-9*(b + 1) - 0.1e-9
    let np = 5 + 2*floor(b/8)
    let npr = np + 1
    let twlow = tw - 0.1e-9
    set tws = "$&tw"
    set nprs = "$&npr"
    let ta = -1
    let tb = -1
    meas tran ta when v(clk_out)=$vms rise=1 td=$tws
    meas tran tb when v(clk_out)=$vms rise=$nprs td=$tws
    set sa = "$&ta"
    set sb = "$&tb"
    let xa = $sa
    let xb = $sb
    * A crossing inside the time step that straddles td is interpolated to just before td
    * (ss_hot, band 28: 42 ps early), so the first edge is accepted from tw - 0.1 ns.
    if (xa > twlow) & (xb > xa) & (xb < tend)
      let f = np/(xb - xa)/1e9
    else
      let f = 0
      let badp = badp + 1
      echo "band $&b code pass $&c: not enough clk_out periods within the band's step"
    end
    let fp[b] = f
    echo "band $&b code_pass $&c ghz = $&f"
    let b = b + 1
  end
  setplot const
  let c = c + 1
end

* ---- start from en, band 0 code 0 ----
* The code array goes back to 0 and the band counter's sources are held low.
let vc = 0
alter vcode0 dc = $&vc
alter vcode1 dc = $&vc
alter vcode2 dc = $&vc
alter vcode3 dc = $&vc
alter vcode4 dc = $&vc
alter vcode5 dc = $&vc
alter vcode6 dc = $&vc
alter vcode7 dc = $&vc
alter vcode8 dc = $&vc
alter vcode9 dc = $&vc
alter vcode10 dc = $&vc
let enstep = vector(7)
let enstep[1] = vhi
let enstep[2] = 2e-9
let enstep[3] = 100e-12
let enstep[4] = 100e-12
let enstep[5] = 1
let enstep[6] = 2
let hold = vector(7)
let hold[5] = 1
let hold[6] = 2
alter @ven[pulse] = enstep
alter @vband0[pulse] = hold
alter @vband1[pulse] = hold
alter @vband2[pulse] = hold
alter @vband3[pulse] = hold
alter @vband4[pulse] = hold
* The settled period is band 0's at code 0 in the code 0 pass, whose operating point has
* en high: the DAC's wake one-shot (about 0.35 us) cannot reach it.
let tset = -1
if tran1.fp[0] > 0
  let tset = 1e-9/tran1.fp[0]
end
set ssp = "$&tset"
* The passes' own maximum step, so that this run's periods compare with the settled one.
tran 5p 102n 0 33p
let tsetl = $ssp
let ten = -1
meas tran ten when v(en)=$vms rise=1
set sen = "$&ten"
let ten0 = $sen
let start = -1
if (tsetl > 0) & (ten0 > 0)
  set tens = "$&ten0"
  let tprev = -1
  meas tran tprev when v(clk_out)=$vms rise=1 td=$tens
  set sp0 = "$&tprev"
  let tp = $sp0
  let good = 0
  let tfirst = -1
  let k = 2
  while (tp > ten0) & (good < 4)
    set ks = "$&k"
    let tk = -1
    meas tran tk when v(clk_out)=$vms rise=$ks td=$tens
    set sk = "$&tk"
    let tn = $sk
    if tn > tp
      if abs(tn - tp - tsetl) < 0.05*tsetl
        if good = 0
          let tfirst = tn
        end
        let good = good + 1
      else
        let good = 0
      end
    end
    if tn > tp
      let tp = tn
    else
      let tp = -1
    end
    let k = k + 1
  end
  if good = 4
    let start = (tfirst - ten0)*1e9
  end
end
set sst = "$&start"
setplot const
let startns = $sst

* The plots: op1 (the operating point), tran1 (code 0), tran2 (code 2047), tran3 (start).
let fmin = tran1.fp
let fmax = tran2.fp
let bad = tran1.badp + tran2.badp

* Least overlap of adjacent bands, as a share of the narrower band.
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
if bad = 0
  let fout_min_ghz = vecmin(fmin)
  let fout_max_ghz = vecmax(fmax)
  let overlap_pct = vecmin(ov)
  let iprop_standing_ua = iprop
  print fout_min_ghz fout_max_ghz overlap_pct iprop_standing_ua
else
  echo "tune: $&bad band settings gave no frequency; no figure is printed"
end
if startns > 0
  let start_ns = startns
  print start_ns
else
  echo "tune: clk_out did not settle after en; no start_ns is printed"
end
.endc
.end
