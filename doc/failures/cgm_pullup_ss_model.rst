Start-up pull-up rejected by the ss models
==========================================

A single W = 0.42, L = 20 pfet as the cgm_bias pull-up stopped every ss
simulation, because the kit's BSIM4 parameter check finds a negative Pclm for
that size (L = 19 still passes). The pull-up is now four W = 0.42, L = 10
devices in series, which every corner accepts and which draws less standing
current than one L = 19 device.

The figures are from block runs of benches/bias_start.sp in plain ngspice
during the design, not from a run of the project's benches.
