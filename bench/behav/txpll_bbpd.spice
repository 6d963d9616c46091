* Behavioural txpll_bbpd: a bench aid only, never in a signoff row's deck. Same ports as the
* transistor cell: fb sampled on ref's rise, resynchronised on ref's fall; sign high when fb
* was low at ref's rise (fb late).
.subckt txpll_bbpd vdd vss ref fb sign
Aadc [ref fb] [dref dfb] adcb
Ainv dref drefb dinv
Vz z_a vss 0
Aadz [z_a] [dz] adcb
As1 dfb dref dz dz q1 q1b dffm
As2 q1b drefb dz dz q2 q2b dffm
Adac [q2] [sign] dacb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dffm d_dff(clk_delay=80e-12 set_delay=80e-12 reset_delay=80e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends txpll_bbpd
