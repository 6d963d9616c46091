* Behavioural txpll_div: a bench aid only, never in a signoff row's deck. Same ports as the
* transistor cell, but the ratio is the parameter n (r0, r1 are not read) and reset only stops
* the count (XSPICE's divider has no reset): the first fb edge after release comes at the
* count where it stopped.
.subckt txpll_div vdd vss en rst ck r0 r1 fb n=12
Aadc [ck rst en] [dck drst den] adcb
Anr  drst drstb dinv
Ag   [dck drstb den] dckg dand
Adv  dckg dfb dfdiv
Adac [dfb] [fb] dacb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dand d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dfdiv d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=150e-12 fall_delay=150e-12)
.ends txpll_div
