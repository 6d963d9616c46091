* Behavioural txpll_ring: a bench aid only (the fallback form of the specification's
* "How it is checked"), never in a signoff row's deck. Same ports as the transistor cell.
* The tail input sinks I = kd (V - vt)^2 like the ring's diode-connected NMOS; the ring's
* frequency follows f = f0 (I / i0)^a, fitted to the transistor ring at the corner; a phase
* integrator (C = 1 F, so V(ph) counts cycles) drives the four differential outputs, 45
* degrees apart, with tanh-shaped edges of the transistor ring's swing.
.subckt txpll_ring vdd vss en itail o1p o1n o2p o2n o3p o3n o4p o4n
+ kd=2.4e-4 vt=0.45 f0=600e6 i0=100e-6 a=0.7 vcm=1.2 amp=0.35 sharp=4
Bdiode itail vss I = {kd}*pow(max(V(itail,vss)-{vt}, 0), 2) + 1e-9*V(itail,vss)
Bphase vss ph  I = (V(en,vss) > 0.9) * {f0}*pow(max({kd}*pow(max(V(itail,vss)-{vt}, 0), 2), 1e-9)/{i0}, {a})
Cphase ph  vss 1
Rphase ph  vss 1e12
Bo1p o1p vss V = {vcm} + {amp}*tanh({sharp}*sin(6.283185307*V(ph)))
Bo1n o1n vss V = {vcm} - {amp}*tanh({sharp}*sin(6.283185307*V(ph)))
Bo2p o2p vss V = {vcm} + {amp}*tanh({sharp}*sin(6.283185307*(V(ph)-0.125)))
Bo2n o2n vss V = {vcm} - {amp}*tanh({sharp}*sin(6.283185307*(V(ph)-0.125)))
Bo3p o3p vss V = {vcm} + {amp}*tanh({sharp}*sin(6.283185307*(V(ph)-0.25)))
Bo3n o3n vss V = {vcm} - {amp}*tanh({sharp}*sin(6.283185307*(V(ph)-0.25)))
Bo4p o4p vss V = {vcm} + {amp}*tanh({sharp}*sin(6.283185307*(V(ph)-0.375)))
Bo4n o4n vss V = {vcm} - {amp}*tanh({sharp}*sin(6.283185307*(V(ph)-0.375)))
.ends txpll_ring
