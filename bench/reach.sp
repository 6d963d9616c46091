txpll reach: clk_out at band 0 code 0 and band 31 code 2047, held, with headroom at band 31
* ------------------------------------------------------------------------------
* reach.sp: range at two held settings and top-band headroom
* ------------------------------------------------------------------------------
.include $ROOT/spice/txpll_osc.spice
.include $ROOT/bench/tune_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- band and code bits ----
* Set by alter before each setting's own transient.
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

* ---- divider on ckdiv, ratio 2 ----
* The real divider takes the place of the fixture's Cdivin, which the control section sets
* to zero. pen and ref low hold the PFD in reset, which loads fb as in the core.
vpen    pen_l     0 0
vref    ref_l     0 0
vdrst   div_rst_l 0 0
vr0     r0_l      0 0
vr1     r1_l      0 {vdd}
xbpen   pen_l     0 0 vdd vdd pen     sky130_fd_sc_hd__buf_2
xbref   ref_l     0 0 vdd vdd ref     sky130_fd_sc_hd__buf_2
xbdrst  div_rst_l 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_2
xbr0    r0_l      0 0 vdd vdd r0      sky130_fd_sc_hd__buf_2
xbr1    r1_l      0 0 vdd vdd r1      sky130_fd_sc_hd__buf_2
xdiv  vdd 0 en div_rst ckdiv r0 r1 fb txpll_div
xpfd  vdd 0 pen ref fb up_pfd dn_pfd txpll_pfd
Cfbin fb 0 1.8f
Cw_fb fb 0 10f

* The divider's TSPC nodes start in the reset state: held by leakage alone at the operating
* point, they keep it from converging otherwise (as in the duty bench).
.ic v(xdiv.p0)=0 v(xdiv.p1b)={vdd} v(xdiv.p2)=0 v(xdiv.pa)=0 v(xdiv.pb)={vdd} v(xdiv.rsb)={vdd}
.option gmin=1e-10

.control
set num_threads=1

* ---- bench set-up ----
* The margins are read on the transient: BSIM4's vds and vdsat save there through the kit's
* subcircuit wrappers. delete all also drops the saves, so they are given again before each
* transient.
set devs = ( xosc.xr.x1.xmt.msky130_fd_pr__nfet_01v8_lvt xosc.xr.x2.xmt.msky130_fd_pr__nfet_01v8_lvt )
set devs = ( $devs xosc.xr.x3.xmt.msky130_fd_pr__nfet_01v8_lvt xosc.xr.x4.xmt.msky130_fd_pr__nfet_01v8_lvt )
set devs = ( $devs xosc.xr.x1.xml.msky130_fd_pr__nfet_01v8_lvt xosc.xr.x2.xml.msky130_fd_pr__nfet_01v8_lvt )
set devs = ( $devs xosc.xr.x3.xml.msky130_fd_pr__nfet_01v8_lvt xosc.xr.x4.xml.msky130_fd_pr__nfet_01v8_lvt )
set devs = ( $devs xosc.xr.xrmt.msky130_fd_pr__nfet_01v8_lvt xosc.xr.xrml.msky130_fd_pr__nfet_01v8_lvt )
set devs = ( $devs xdac.xmb0.msky130_fd_pr__pfet_01v8 xdac.xmb1.msky130_fd_pr__pfet_01v8 )
set devs = ( $devs xdac.xmb2.msky130_fd_pr__pfet_01v8 xdac.xmb3.msky130_fd_pr__pfet_01v8 )
set devs = ( $devs xdac.xmb4.msky130_fd_pr__pfet_01v8 xdac.xmb5.msky130_fd_pr__pfet_01v8 )
let k = 0
while k < 11
  set kk = "$&k"
  set devs = ( $devs xdac.xmc{$kk}.msky130_fd_pr__pfet_01v8 )
  let k = k + 1
end
let k = 0
while k < 11
  set kk = "$&k"
  set devs = ( $devs xdac.xkc{$kk}.msky130_fd_pr__pfet_01v8_lvt )
  let k = k + 1
end
set devs = ( $devs xpump.xmpo.msky130_fd_pr__pfet_01v8_lvt xpump.xmnb.msky130_fd_pr__nfet_01v8 )
set devs = ( $devs xosc.xb1.xmnt.msky130_fd_pr__nfet_01v8 xosc.xb2.xmnt.msky130_fd_pr__nfet_01v8 )
set devs = ( $devs xosc.xb3.xmnt.msky130_fd_pr__nfet_01v8 xosc.xb4.xmnt.msky130_fd_pr__nfet_01v8 )
set keep = ( clk_out ckdiv fb vdd itail )
foreach d $devs
  set keep = ( $keep @m.{$d}[vds] @m.{$d}[vdsat] )
end

let vhi = @vdd[dc]
let vm = vhi/2
set vms = "$&vm"
echo "reach: vdd = $&vhi V"

* ---- reading ----
* From tstart, clk_out's rising edges are read as the paused transient reaches them, in
* windows of np periods (np even, so the XOR's long and short periods pair up). A setting is
* settled at the first window within tol of the one before, and its frequency is that
* window's. The margins are read over the last ring period (two clk_out periods) of that
* window. At band 31 the transient runs on until two fb rises follow the start of the
* settled windows (the divider's count), at most to tcap. With no settled pair by tmax the
* ring is taken as dead, and the deck exits with an error.
let np = 10
let tstart = 5e-9
let tol = 0.002
let tmax = 150e-9
let tchunk = 10e-9
let tcap = 200e-9
let fset = vector(2)

let s = 0
while s < 2
  setplot const
  set sname = "band 0 code 0"
  if s = 1
    set sname = "band 31 code 2047"
  end
  reset
  alter cdivin c = 0
  let vb = vhi*s
  alter vband0  dc = $&vb
  alter vband1  dc = $&vb
  alter vband2  dc = $&vb
  alter vband3  dc = $&vb
  alter vband4  dc = $&vb
  alter vcode0  dc = $&vb
  alter vcode1  dc = $&vb
  alter vcode2  dc = $&vb
  alter vcode3  dc = $&vb
  alter vcode4  dc = $&vb
  alter vcode5  dc = $&vb
  alter vcode6  dc = $&vb
  alter vcode7  dc = $&vb
  alter vcode8  dc = $&vb
  alter vcode9  dc = $&vb
  alter vcode10 dc = $&vb

  * own operating point and transient, read in chunks
  let tstop = 30e-9
  let first = 1
  let e = 1
  let tprev = -1
  let fprev = 0
  let f = 0
  let tw = -1
  let tneed = -1
  let done = 0
  set tss = "$&tstart"
  while done = 0
    setplot const
    delete all
    stop when time > $&tstop
    if first = 1
      save $keep
      tran 5p 250n 0 33p
      set tpl = "$curplot"
      let first = 0
    else
      setplot $tpl
      resume
    end
    setplot $tpl
    let tl = time[length(time) - 1]
    set stl = "$&tl"
    setplot const
    let tnow = $stl
    if tnow < tstop
      echo "reach: $sname: the transient stopped at $&tnow s before $&tstop s"
      quit 1
    end

    * windows of np clk_out periods
    let more = 1
    while (f = 0) & (more = 1)
      set es = "$&e"
      setplot $tpl
      let te = -1
      meas tran te when v(clk_out)=$vms rise=$es td=$tss
      set se = "$&te"
      setplot const
      let xe = $se
      if xe > tstart
        if tprev > 0
          let m = np/(xe - tprev)
          let wg = m/1e9
          let wt = tprev*1e9
          echo "reach: $sname: window from $&wt ns, clk_out $&wg GHz"
          if (fprev > 0) & (abs(m - fprev) < tol*m)
            let f = m
            let tw = tprev - np/fprev
          end
          let fprev = m
        end
        let tprev = xe
        let e = e + np
      else
        let more = 0
      end
    end

    * margins over the last ring period; fb rises after the settled windows at band 31
    if f > 0
      let tneed = tprev
      if s = 1
        set tws = "$&tw"
        setplot $tpl
        let fb1 = -1
        let fb2 = -1
        meas tran fb1 when v(fb)=$vms rise=1 td=$tws
        meas tran fb2 when v(fb)=$vms rise=2 td=$tws
        set sf1 = "$&fb1"
        set sf2 = "$&fb2"
        setplot const
        let tf1 = $sf1
        let tf2 = $sf2
        if (tf1 > tw) & (tf2 > tf1)
          if tf2 > tneed
            let tneed = tf2
          end
        else
          let tneed = tnow + tchunk
        end
      end
      if tnow >= tneed
        let done = 1
      end
    end
    if (done = 0) & (f = 0) & (tnow >= tmax)
      let done = 1
    end
    if (done = 0) & (tnow >= tcap)
      let done = 1
    end
    if done = 0
      let tstop = tnow + tchunk
      if f > 0
        if tneed + 0.2e-9 < tstop
          let tstop = tneed + 0.2e-9
        end
      end
    end
  end

  setplot const
  if f = 0
    echo "reach: $sname: no settled pair of windows by $&tnow s, so no settled oscillation"
    quit 1
  end
  let fset[s] = f/1e9
  let tread = tnow*1e9
  let tsettled = tw*1e9
  echo "reach: $sname: settled windows from $&tsettled ns, transient to $&tread ns"

  * ---- band 31: headroom and the divider's count ----
  if s = 1
    let t2 = tprev
    let t1 = tprev - 2/f
    setplot $tpl
    let vit = -1
    meas tran vit avg v(itail) from=$&t1 to=$&t2
    set svit = "$&vit"
    setplot const
    let itail_v = $svit
    let margin = vector(44)
    let dev = 0
    foreach d $devs
      setplot $tpl
      let hr = 1e3*(abs(@m.{$d}[vds]) - abs(@m.{$d}[vdsat]))
      let hmin = 1e9
      meas tran hmin min hr from=$&t1 to=$&t2
      set shm = "$&hmin"
      setplot const
      let margin[dev] = $shm
      if margin[dev] > 1e8
        echo "reach: the margin of $d did not measure"
        quit 1
      end
      let dev = dev + 1
    end

    * divider's count: ckdiv rises between the first two fb rises after the settled windows
    let div_count = -1
    let tf1 = -1
    let tf2 = -1
    set tws = "$&tw"
    setplot $tpl
    let fb1 = -1
    let fb2 = -1
    meas tran fb1 when v(fb)=$vms rise=1 td=$tws
    meas tran fb2 when v(fb)=$vms rise=2 td=$tws
    set sf1 = "$&fb1"
    set sf2 = "$&fb2"
    setplot const
    let tf1 = $sf1
    let tf2 = $sf2
    if (tf1 > tw) & (tf2 > tf1)
      let n = 0
      let more = 1
      while (more = 1) & (n < 20)
        let k = n + 1
        set ks = "$&k"
        setplot $tpl
        let tk = -1
        meas tran tk when v(ckdiv)=$vms rise=$ks td=$sf1
        set stk = "$&tk"
        setplot const
        let xk = $stk
        if (xk > tf1) & (xk < tf2)
          let n = n + 1
        else
          let more = 0
        end
      end
      let div_count = n
    else
      echo "reach: fewer than two fb rises after the settled windows by $&tnow s; no div_count"
    end
  end
  let s = s + 1
end

* ---- figures ----
setplot const
let fout_min_ghz = fset[0]
let fout_max_ghz = fset[1]
print fout_min_ghz fout_max_ghz
print itail_v
let hr_ring_x1_xmt_mv  = margin[0]
let hr_ring_x2_xmt_mv  = margin[1]
let hr_ring_x3_xmt_mv  = margin[2]
let hr_ring_x4_xmt_mv  = margin[3]
let hr_ring_x1_xml_mv  = margin[4]
let hr_ring_x2_xml_mv  = margin[5]
let hr_ring_x3_xml_mv  = margin[6]
let hr_ring_x4_xml_mv  = margin[7]
let hr_ring_xrmt_mv    = margin[8]
let hr_ring_xrml_mv    = margin[9]
let hr_dac_xmb0_mv     = margin[10]
let hr_dac_xmb1_mv     = margin[11]
let hr_dac_xmb2_mv     = margin[12]
let hr_dac_xmb3_mv     = margin[13]
let hr_dac_xmb4_mv     = margin[14]
let hr_dac_xmb5_mv     = margin[15]
let hr_dac_xmc0_mv     = margin[16]
let hr_dac_xmc1_mv     = margin[17]
let hr_dac_xmc2_mv     = margin[18]
let hr_dac_xmc3_mv     = margin[19]
let hr_dac_xmc4_mv     = margin[20]
let hr_dac_xmc5_mv     = margin[21]
let hr_dac_xmc6_mv     = margin[22]
let hr_dac_xmc7_mv     = margin[23]
let hr_dac_xmc8_mv     = margin[24]
let hr_dac_xmc9_mv     = margin[25]
let hr_dac_xmc10_mv    = margin[26]
let hr_dac_xkc0_mv     = margin[27]
let hr_dac_xkc1_mv     = margin[28]
let hr_dac_xkc2_mv     = margin[29]
let hr_dac_xkc3_mv     = margin[30]
let hr_dac_xkc4_mv     = margin[31]
let hr_dac_xkc5_mv     = margin[32]
let hr_dac_xkc6_mv     = margin[33]
let hr_dac_xkc7_mv     = margin[34]
let hr_dac_xkc8_mv     = margin[35]
let hr_dac_xkc9_mv     = margin[36]
let hr_dac_xkc10_mv    = margin[37]
let hr_pump_xmpo_mv    = margin[38]
let hr_pump_xmnb_mv    = margin[39]
let hr_buf_xb1_xmnt_mv = margin[40]
let hr_buf_xb2_xmnt_mv = margin[41]
let hr_buf_xb3_xmnt_mv = margin[42]
let hr_buf_xb4_xmnt_mv = margin[43]
print hr_ring_x1_xmt_mv hr_ring_x2_xmt_mv hr_ring_x3_xmt_mv hr_ring_x4_xmt_mv
print hr_ring_x1_xml_mv hr_ring_x2_xml_mv hr_ring_x3_xml_mv hr_ring_x4_xml_mv
print hr_ring_xrmt_mv hr_ring_xrml_mv
print hr_dac_xmb0_mv hr_dac_xmb1_mv hr_dac_xmb2_mv hr_dac_xmb3_mv hr_dac_xmb4_mv hr_dac_xmb5_mv
print hr_dac_xmc0_mv hr_dac_xmc1_mv hr_dac_xmc2_mv hr_dac_xmc3_mv hr_dac_xmc4_mv hr_dac_xmc5_mv
print hr_dac_xmc6_mv hr_dac_xmc7_mv hr_dac_xmc8_mv hr_dac_xmc9_mv hr_dac_xmc10_mv
print hr_dac_xkc0_mv hr_dac_xkc1_mv hr_dac_xkc2_mv hr_dac_xkc3_mv hr_dac_xkc4_mv hr_dac_xkc5_mv
print hr_dac_xkc6_mv hr_dac_xkc7_mv hr_dac_xkc8_mv hr_dac_xkc9_mv hr_dac_xkc10_mv
print hr_pump_xmpo_mv hr_pump_xmnb_mv
print hr_buf_xb1_xmnt_mv hr_buf_xb2_xmnt_mv hr_buf_xb3_xmnt_mv hr_buf_xb4_xmnt_mv
let margin_min_mv = vecmin(margin)
print margin_min_mv
if div_count > 0
  print div_count
end
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
