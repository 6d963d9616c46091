* Square-law test device for tools/sizing.py: an ngspice level-1 n-MOSFET wrapped in a
* subcircuit the way the kit wraps its devices, so the sweep reads @m.xmK.m1[...].
* KP 200 uA/V^2, VTO 0.5 V, LAMBDA 0: in saturation ID = KP/2 (W/L) (VGS-VTO)^2 and
* gm/ID = 2/(VGS-VTO) exactly. No gate capacitance is modelled (ft is not computed).
.option scale=1e-6
.model sqlaw_nmos nmos level=1 kp=200u vto=0.5 lambda=0 gamma=0
.subckt sqlaw_n d g s b l=1 w=1
M1 d g s b sqlaw_nmos w={w} l={l}
.ends
