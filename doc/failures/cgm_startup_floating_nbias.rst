Start-up held off by a floating nbias
=====================================

The first cgm_bias start-up sensed nbias, which floats up to 1.2 V through
xmp1 and the supply ramp while the cascodes are off, so the sense device held
the kick off and the loop stayed at zero at tt. The sense device now watches
vcas instead, which stays below 0.3 V in a dead loop and above 0.9 V in a
live one at every corner.

The figures are from block runs of benches/bias_start.sp in plain ngspice
during the design, not from a run of the project's benches.
