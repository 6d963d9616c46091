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

* start kick for the settled-period run
ikick xosc.o1p 0 DC 0 PULSE(0 200u 0.5n 10p 10p 50p 1)

.control
set num_threads=1

* ---- settled period, en high from the operating point ----
* The ring leaves its balanced operating point slowly and runs fast while it grows, so a
* 10 fC kick on o1p at 0.5 ns starts it, and the period is read from 24 ns in two windows of
* five clk_out periods that must agree within 0.5%. The kick is taken out before the start run.
op
setplot const
let vhi = op1.v(vdd)
let vm = vhi/2
set vms = "$&vm"
let ta = -1
let tb = -1
let tc = -1
tran 5p 44n 0 33p
meas tran ta when v(clk_out)=$vms rise=1 td=24n
meas tran tb when v(clk_out)=$vms rise=6 td=24n
meas tran tc when v(clk_out)=$vms rise=11 td=24n
set sa = "$&ta"
set sb = "$&tb"
set sc = "$&tc"
setplot const
let tset = -1
if ($sa > 24e-9) & ($sb > $sa) & ($sc > $sb)
  let pa = ($sb - $sa)/5
  let pb = ($sc - $sb)/5
  if abs(pb - pa) < 0.005*pb
    let tset = pb
  else
    echo "start: the ring's period from the operating point is not settled by 44 ns"
  end
end
let kick = vector(7)
let kick[2] = 0.5e-9
let kick[3] = 10e-12
let kick[4] = 10e-12
let kick[5] = 50e-12
let kick[6] = 1
alter @ikick[pulse] = kick
echo "settled period ns = $&tset"

* ---- en from standby ----
* The run goes on in steps of tstep and ends at the step where the fourth good period is
* found, or after nstep steps. stop/resume keeps one transient, so its periods compare with
* the settled one at the same maximum step.
let tstep = 20e-9
let nstep = 40
let tmax = tstep*nstep + 4e-9
set tmaxs = "$&tmax"
let enstep = vector(7)
let enstep[1] = vhi
let enstep[2] = 2e-9
let enstep[3] = 100e-12
let enstep[4] = 100e-12
let enstep[5] = 1
let enstep[6] = 2
alter @ven[pulse] = enstep
let ten = -1
let tp = -1
let k = 1
let good = 0
let tfirst = -1
let step = 1
let done = 0
if tset < 0
  let done = 1
end
let tstop = 2e-9 + tstep
stop when time > $&tstop
tran 5p $tmaxs 0 33p
while done = 0
  if ten < 0
    setplot tran2
    let ten0 = -1
    meas tran ten0 when v(en)=$vms rise=1
    set sen = "$&ten0"
    setplot const
    let ten = $sen
    set tens = "$&ten"
  end
  let more = 1
  while (more = 1) & (good < 4) & (ten > 0)
    set ks = "$&k"
    setplot tran2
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
  if (good = 4) | (step >= nstep)
    let done = 1
  else
    let step = step + 1
    let tstop = 2e-9 + tstep*step
    delete all
    stop when time > $&tstop
    resume
  end
end

* ---- figure ----
let ran = (2e-9 + tstep*step)*1e9
echo "start run: $&ran ns simulated, $&k clk_out edges read"
if good = 4
  let start_ns = (tfirst - ten)*1e9
  print start_ns
else
  echo "start: clk_out not within 5% of its settled period for four periods by $&ran ns; no start_ns"
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
