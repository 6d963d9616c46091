* Behavioural txpll_pfd: a bench aid only, never in a signoff row's deck. Same ports as the
* transistor cell: two XSPICE flops with data high, reset by up AND dn after a 100 ps delay
* (the transistor PFD's reset pulse) or by pen low.
.subckt txpll_pfd vdd vss pen ref fb up dn
Vhi  hi_a vss 1.8
Vlo  lo_a vss 0
Aadc [ref fb pen hi_a lo_a] [dref dfb dpen dhi dlo] adcb
Aup  dhi dref dlo drst dup dupb dffm
Adn  dhi dfb  dlo drst ddn ddnb dffm
Aand [dup ddn] dboth dand
Anot dpen dpenb dinv
Aor  [dboth dpenb] drst dor
Adac [dup ddn] [up dn] dacb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.model dffm d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dand d_and(rise_delay=100e-12 fall_delay=100e-12)
.model dor  d_or(rise_delay=1e-12 fall_delay=1e-12)
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends txpll_pfd
