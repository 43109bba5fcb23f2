* ----------------------------------------------------------------------------
* lna.spice : 2.4 GHz LNA top, coils around the core
* ----------------------------------------------------------------------------

.subckt lna rfin rfout vdd vss

* coils, Q 8 at 2.44 GHz
xlg rfin  rfac  coil l=7n
xls deg   vss   coil l=0.4n
xld drain vdd   coil l=2n

xcore rfac deg drain rfout iref vdd vss lna_core
xbias vdd iref vss cgm_bias

.ends lna
