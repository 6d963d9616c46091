txpll start: ring start from en at band 0, code 0, pump at rest
* ------------------------------------------------------------------------------
* start.sp: clk_out settling after en rises from standby
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.save v(clk_out) v(vdd) v(en)

* band 0, code 0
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

* ---- en from standby ----
* en rises at 2 ns from the standby operating point. The ring's settled period is read at
* the run's end, in two windows of six clk_out periods that must agree within 1%, because
* the ring leaves a balanced state slowly and runs fast while it grows. Each window holds
* whole ring periods: clk_out's periods alternate long and short (4.5% each way at ss,
* 1.71 V, 125 C), so five-period windows differed by 1.8% on a settled ring. The start is
* the end of the first of four periods after en, each within 5% of the settled one.
op
setplot const
let vhi = op1.v(vdd)
let vm = vhi/2
set vms = "$&vm"
let enstep = vector(7)
let enstep[1] = vhi
let enstep[2] = 2e-9
let enstep[3] = 100e-12
let enstep[4] = 100e-12
let enstep[5] = 1
let enstep[6] = 2
alter @ven[pulse] = enstep
let tend = 130e-9
tran 5p 130n 0 33p
set tpl = "$curplot"
let tl = time[length(time) - 1]
set stl = "$&tl"
setplot const
if $stl < 0.999*tend
  echo "start: the transient stopped at $stl s, short of 130 ns"
  quit 1
end

* ---- settled period ----
setplot $tpl
let ta = -1
let tb = -1
let tc = -1
meas tran ta when v(clk_out)=$vms rise=1 td=100n
meas tran tb when v(clk_out)=$vms rise=7 td=100n
meas tran tc when v(clk_out)=$vms rise=13 td=100n
let ten0 = -1
meas tran ten0 when v(en)=$vms rise=1
set sa = "$&ta"
set sb = "$&tb"
set sc = "$&tc"
set sen = "$&ten0"
setplot const
let tset = -1
let ten = $sen
set tens = "$&ten"
if ($sa > 100e-9) & ($sb > $sa) & ($sc > $sb)
  let pa = ($sb - $sa)/6
  let pb = ($sc - $sb)/6
  if abs(pb - pa) < 0.01*pb
    let tset = pb
  end
end
echo "settled period ns = $&tset"
if tset < 0
  echo "start: no settled period from 100 to 130 ns"
  quit 1
end

* ---- first four good periods after en ----
let tp = -1
let k = 1
let good = 0
let tfirst = -1
let more = 1
while (more = 1) & (good < 4)
  set ks = "$&k"
  setplot $tpl
  let tk = -1
  meas tran tk when v(clk_out)=$vms rise=$ks td=$tens
  set sk = "$&tk"
  setplot const
  let tn = $sk
  if tn > ten
    if tp > 0
      if abs(tn - tp - tset) < 0.05*tset
        if good = 0
          let tfirst = tn
        end
        let good = good + 1
      else
        let good = 0
      end
    end
    let tp = tn
    let k = k + 1
  else
    let more = 0
  end
end

* ---- figure ----
echo "start run: 130 ns simulated, $&k clk_out edges read"
if good = 4
  let start_ns = (tfirst - ten)*1e9
  print start_ns
else
  echo "start: clk_out not within 5% of its settled period for four periods by 130 ns; no start_ns"
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
