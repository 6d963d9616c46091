txpll tune held: clk_out at a few held band and code settings
* ------------------------------------------------------------------------------
* tune_held.sp: held settings against the tune bench's slots
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(clk_out) v(vdd)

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
op
setplot const
let vhi = op1.v(vdd)
let vm = vhi/2
set vms = "$&vm"

* ---- settings ----
* Each setting is held from its own operating point for 104 ns, and read over ten clk_out
* periods (five ring periods) from 70 ns and from 85 ns.
let bands = vector(3)
let bands[1] = 16
let bands[2] = 31
let j = 0
while j < 6
  setplot const
  let b = bands[floor(j/2)]
  let c = j - 2*floor(j/2)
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
  tran 5p 104n 0 33p
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(clk_out)=$vms rise=1 td=70n
  meas tran tb when v(clk_out)=$vms rise=11 td=70n
  meas tran tc when v(clk_out)=$vms rise=1 td=85n
  meas tran td when v(clk_out)=$vms rise=11 td=85n
  let f70 = 10/(tb - ta)/1e9
  let f85 = 10/(td - tc)/1e9
  echo "held band $&b code_pass $&c ghz = $&f85 (from 70 ns $&f70)"
  destroy
  let j = j + 1
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
