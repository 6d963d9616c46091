* Behavioural txpll_dac: a bench aid only, never in a signoff row's deck. Same ports as the
* transistor cell. Sources i_band + i_code into itail, i = i0 + band*ib + code*il, with the
* bits read at vdd/2; ip_ref = k (i_band + i_code), sourced into the pump's diode as the
* transistor DAC does; fitted to the transistor DAC at tt. ib carries
* the bias current into a resistor (the DAC's diode, roughly); en low switches the outputs off.
.subckt txpll_dac vdd vss en ib band0 band1 band2 band3 band4 code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 code10 itail ip_ref
+ i0=61.6e-6 ib=3.85e-6 il=3.77e-9 k=0.0625
Rib vdd ib 80k
Bcode cw vss V = (V(code0,vss)>0.9)*1 + (V(code1,vss)>0.9)*2 + (V(code2,vss)>0.9)*4
+ + (V(code3,vss)>0.9)*8 + (V(code4,vss)>0.9)*16 + (V(code5,vss)>0.9)*32
+ + (V(code6,vss)>0.9)*64 + (V(code7,vss)>0.9)*128 + (V(code8,vss)>0.9)*256
+ + (V(code9,vss)>0.9)*512 + (V(code10,vss)>0.9)*1024
Bband bw vss V = (V(band0,vss)>0.9)*1 + (V(band1,vss)>0.9)*2 + (V(band2,vss)>0.9)*4
+ + (V(band3,vss)>0.9)*8 + (V(band4,vss)>0.9)*16
* The transistor DAC's outputs settle within a few ns of a code step: a 2 ns filter.
Rf cw cwf 2k
Cf cwf vss 1p
Bout vdd itail I = (V(en,vss)>0.9) * ({i0} + {ib}*V(bw) + {il}*V(cwf))
Bipref vdd ip_ref I = (V(en,vss)>0.9) * {k} * ({i0} + {ib}*V(bw) + {il}*V(cwf))
.ends txpll_dac
