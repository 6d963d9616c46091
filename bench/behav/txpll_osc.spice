* Behavioural txpll_osc: a bench aid only (the fallback form of the specification's "How it
* is checked"), never in a signoff row's deck. Same ports as the transistor level.
* The tail input sinks I = kd (V - vt)^2 like the ring's diode-connected NMOS; the ring's
* frequency follows f = f0 (I / i0)^a, fitted to txpll_osc at tt (ring frequency against an
* ideal tail current with the osc's real loads: 436 MHz at 80 uA, about 600 MHz at 112 uA,
* 1477 MHz at 300 uA, so a = 0.95). A phase integrator (1 F, so V(ph) counts ring cycles)
* makes the half adder's outputs directly: xo at twice the ring rate, ao high a quarter of the
* ring period, and ckdiv from stage 2 (45 degrees after stage 1). ib_buf sinks its bias.
.subckt txpll_osc vdd vss en itail ib_buf xo ao ckdiv
+ kd=7e-4 vt=0.45 f0=600e6 i0=112e-6 a=0.95 sharp=12
Bdiode itail vss I = {kd}*pow(max(V(itail,vss)-{vt}, 0), 2) + 1e-9*V(itail,vss)
Rib vdd ib_buf 40k
Bphase vss ph I = (V(en,vss) > 0.9) * {f0}*pow(max({kd}*pow(max(V(itail,vss)-{vt}, 0), 2), 1e-9)/{i0}, {a})
Cphase ph vss 1
Rphase ph vss 1e12
* s1 and s2 (stages 1 and 3, 90 degrees apart) as smooth squares from 0 to 1
Bs1 s1 vss V = 0.5 + 0.5*tanh({sharp}*sin(6.283185307*V(ph)))
Bs2 s2 vss V = 0.5 + 0.5*tanh({sharp}*sin(6.283185307*(V(ph)-0.25)))
Bxo xo vss V = V(vdd,vss)*(V(s1)*(1-V(s2)) + V(s2)*(1-V(s1)))
Bao ao vss V = V(vdd,vss)*V(s1)*V(s2)
Bck ckdiv vss V = V(vdd,vss)*(0.5 + 0.5*tanh({sharp}*sin(6.283185307*(V(ph)-0.125))))
.ends txpll_osc
