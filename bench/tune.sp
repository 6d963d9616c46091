txpll tune: clk_out frequency at every band, codes 0 and 2047; pump at rest (R4)
* Oscillator core, DAC, pump at rest (up = dn = 0) and bias, with the divider's input and
* the output buffers into 50 fF as loads (bench/tune_fixture.spice). Prints
* fout_min_ghz (lowest band, code 0), fout_max_ghz (highest band, code 2047), overlap_pct
* (least overlap of adjacent bands, as a share of the narrower band) and the pump's standing
* current at band 0, code 0, from the first operating point (iprop_standing_ua).
*
* Two transient passes, code 0 and code 2047 (set before each pass, so the code array is at
* its operating point from t = 0). In each pass the band counts up from 0 to 31, one band
* every Ts = 12 ns after a first 10 ns for the ring to start: the band bits are square waves
* of period 2^(k+1) Ts. The frequency of each band is taken over 5, 7, 9 or 11 clk_out
* periods (bands 0-7, 8-15, 16-23, 24-31: as many as fit in a step) from 2 ns after its edge (the tail node settles within 1 ns of a band switch; the
* DAC's units are steered, so a band switch does not disturb its mirror gates).
* A measure that fails, or periods that run into the next band, leave no figure.
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* The pump's output current into the tail node (simulator current probe, R4).
.probe i(xpump,9)
* Only what the measures read is kept (the run is several times faster in memory).
.save v(clk_out) v(vdd)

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
    set tws = "$&tw"
    set nprs = "$&npr"
    meas tran ta when v(clk_out)=$vms rise=1 td=$tws
    meas tran tb when v(clk_out)=$vms rise=$nprs td=$tws
    set sa = "$&ta"
    set sb = "$&tb"
    let xa = $sa
    let xb = $sb
    if (xa > 0) & (xb > xa) & (xb < tend)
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

* The passes' plots: op1 (the operating point), tran1 (code 0), tran2 (code 2047).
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
.endc
.end
