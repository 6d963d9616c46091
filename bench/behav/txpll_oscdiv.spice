* ---------------------------------------------------------------------------
* bench/behav/txpll_oscdiv.spice: settling run's oscillator and divider, behavioural
* ---------------------------------------------------------------------------
* A bench aid of the loop bench's settling run only. The tail current is read through a
* copy of txpll_ring's input network and turned into the ring's frequency by the fit of
* that corner's ring runs: f(I) = fnom + a0 + a1 (I - i0) + a2 (I - i0)^2.
*
* Only the deviation from fnom is integrated (node dphi, in ring cycles), so the phase
* keeps its precision over microseconds; the nominal phase comes from the simulator's time.
* fb rises when the divided phase crosses a whole cycle, lead ring cycles after the
* release (the transistor divider's first edge comes 5 ck edges after it samples rst low).
* trel is the release time the deck expects; fb and dphi are held at zero while div_rst or
* en says the divider is stopped.
.subckt txpll_oscdiv vdd vss en div_rst itail fb
+ n=12 fnom=600e6 i0=100e-6 a0=0 a1=4e12 a2=0 trel=140e-9 lead=5.5 sharp=40

* input network: txpll_ring's own (bench/behav/txpll_ring_input.spice), with the tail
* current read by Vsense
Vsense itail isense 0
Xin vdd vss en isense txpll_ring_input

* running: en high and the divider out of reset
Brun run vss V = (V(en,vss) > V(vdd,vss)/2) * (V(div_rst,vss) < V(vdd,vss)/2)

* phase deviation in ring cycles; cleared while stopped
Bdev vss dphi I = V(run) > 0.5 ? 1e-9*({a0} + {a1}*(i(vsense) - {i0}) + {a2}*(i(vsense) - {i0})*(i(vsense) - {i0})) : -V(dphi)
Cdev dphi vss 1e-9
Rdev dphi vss 1e12

* fb: the divided phase as a steep square, then a kit buffer for a real edge
Bfb fbi vss V = V(run) > 0.5 ? 0.5*V(vdd,vss)*(1 + tanh({sharp}*sin(6.283185307*(({fnom})*(time - {trel}) + V(dphi) - {lead})/{n}))) : 0
Xfbbuf fbi vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
.ends txpll_oscdiv
