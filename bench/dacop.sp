txpll dacop: band bits' steps of the tail DAC from operating points
* ------------------------------------------------------------------------------
* dacop.sp: band steps of bias and DAC at code 0
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/behav/txpll_ring_input.spice

* ---- blocks ----
* As in the dac bench: itail into txpll_ring's own tail input, ip_ref into a copy of the
* pump's input diode, and the current read as the ring reference XMD's drain current.
Vdd vdd 0 {vdd}
xbias   vdd 0 en ib_dac ib_pump ib_buf itail vref txpll_bias
xdac    vdd 0 en ib_dac band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5
+       code6 code7 code8 code9 code10 itail ip_ref txpll_dac
xringin vdd 0 en itail txpll_ring_input
XMNR ip_ref ip_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- logic levels through kit buffers: en high, code 0, band set by the control ----
xben  en_l     0 0 vdd vdd en     sky130_fd_sc_hd__buf_2
xbb0  band0_l  0 0 vdd vdd band0  sky130_fd_sc_hd__buf_2
xbb1  band1_l  0 0 vdd vdd band1  sky130_fd_sc_hd__buf_2
xbb2  band2_l  0 0 vdd vdd band2  sky130_fd_sc_hd__buf_2
xbb3  band3_l  0 0 vdd vdd band3  sky130_fd_sc_hd__buf_2
xbb4  band4_l  0 0 vdd vdd band4  sky130_fd_sc_hd__buf_2
xbc0  0        0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2
xbc1  0        0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
xbc2  0        0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
xbc3  0        0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
xbc4  0        0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
xbc5  0        0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
xbc6  0        0 0 vdd vdd code6  sky130_fd_sc_hd__buf_2
xbc7  0        0 0 vdd vdd code7  sky130_fd_sc_hd__buf_2
xbc8  0        0 0 vdd vdd code8  sky130_fd_sc_hd__buf_2
xbc9  0        0 0 vdd vdd code9  sky130_fd_sc_hd__buf_2
xbc10 0        0 0 vdd vdd code10 sky130_fd_sc_hd__buf_2
ven  en_l    0 {vdd}
vb0  band0_l 0 0
vb1  band1_l 0 0
vb2  band2_l 0 0
vb3  band3_l 0 0
vb4  band4_l 0 0

.control
set num_threads=1
let vh = @vdd[dc]

* ---- operating points at band 0 and each band bit alone ----
* d_k is bit k's current; the mean band step u is their sum over 31. The step into band
* 2^k from 2^k - 1 is d_k less the lower bits' sum; band_dnl is the largest |step/u - 1| (in
* band steps). Half a step keeps the adjacent bands' overlap over 30% wherever the code spans
* more than about 2.1 band steps, as at every corner (tune bench). The levels live in the
* const plot, which every operating point's plot can read.
let ib = vector(6)
let bands = vector(6)
compose bands values 0 1 2 4 8 16
let j = 0
while j < 6
  let bd = bands[j]
  let k = 0
  while k < 5
    let dv = (floor(bd/2^k) - 2*floor(bd/2^(k+1)))*vh
    alter vb$&k dc = $&dv
    let k = k + 1
  end
  op
  let ib[j] = 1e9*@m.xringin.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
  let j = j + 1
end

setplot const
let d = vector(5)
let k = 0
while k < 5
  let d[k] = ib[k+1] - ib[0]
  let k = k + 1
end
let band_step_na = (d[0] + d[1] + d[2] + d[3] + d[4])/31
if band_step_na <= 0
  echo "dacop: the band bits add no current; no figure is printed"
  quit 1
end
let band_dnl = abs(d[0]/band_step_na - 1)
let below = d[0]
let k = 1
while k < 5
  let e = abs((d[k] - below)/band_step_na - 1)
  if e > band_dnl
    let band_dnl = e
  end
  let below = below + d[k]
  let k = k + 1
end
print band_dnl band_step_na
shell python3 $ROOT/tools/cpu_minutes.py
.endc
.end
