# Long pfet fails the kit model's parameter check at ss

Cause: `sky130_fd_pr__pfet_01v8` with W = 1 um and L = 8 or 20 um, or W = 0.42 um and L = 20 um,
stops ngspice at the ss corner ("Pclm is not positive", BSIM4 parameter check); tt and
ff_cold run. Found in the bias start-up pull-up (first W=0.42 L=20) and in trials for the DAC's
code unit.

Fix: long pfets kept at W <= 0.55 um and L <= 16 um (checked at ss_hot, tt and ff_cold by an
operating point of each size). The bias pull-up is W=0.42 L=15, the DAC code unit W=0.42 L=4,
the ip_ref units W=0.42 L=8 and L=16.
