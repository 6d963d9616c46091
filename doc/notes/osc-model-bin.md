# osc: a kit model bin fails the parameter check

Cause: nfet_01v8 at l=0.15 with fingers of 3.5 um (w=7 nf=2) stops ngspice at ff_cold
("Pclm is not positive" in nshort_model.16); w=6 nf=3 (2 um fingers) stopped at tt ("u0 is
not positive"). Other finger widths used here (0.42-3 um, 7 um single) pass.
Fix: txpll_outbuf's last NMOS is one 7 um finger. Any new l=0.15 NMOS with 2 or 3.5 um
fingers should be run at all three corners before use.
