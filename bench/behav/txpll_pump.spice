* Behavioural txpll_pump: a bench aid only, never in a signoff row's deck. Same ports as the
* transistor cell. up and dn switch I_p = ip_ref into R || C_p around vref; the gm stage
* adds i_prop = iprop0 + gm (v_p - vref) into itail, fitted to the transistor pump.
.subckt txpll_pump vdd vss en ib ip_ref up dn vref itail
+ ip=6e-6 r=20k cp=0.91p iprop0=5e-6 gm=2.5e-4
Rref ip_ref vss 1k
Rib vdd ib 80k
Bsw vss vp I = {ip} * ((V(up,vss)>0.9) - (V(dn,vss)>0.9))
Rp vp vrefi {r}
Cp vp vrefi {cp}
Vrefi vrefi vss 0.9
Bprop vdd itail I = (V(en,vss)>0.9) * ({iprop0} + {gm}*(V(vp,vss) - 0.9))
.ends txpll_pump
