* ----------------------------------------------------------------------------
* lna.spice : 2.4 GHz LNA top, coils around the core
* ----------------------------------------------------------------------------

.subckt lna rfin rfout vdd vss

* coils, Q 8 at 2.44 GHz
* Lg and Ls are tuned for the input match on the extracted core.
xlg rfin     rfac  coil l=6n
xls coil_deg vss   coil l=0.41n
xld drain    vdd   coil l=2n

xcore rfac deg drain rfout iref vdd vss lna_core
xbias vdd iref vss cgm_bias

* estimated wiring from the core's pins to the coils and the output pad
* The drawn core's own wiring comes from its extraction, so only these
* runs outside it are estimated here.
cwire_rfac  rfac  vss 20f
cwire_deg   deg   vss 30f
cwire_drain drain vss 30f
cwire_tap   rfout vss 20f

* The core's deg bus adds about 0.04 nH in series with Ls, which the
* extraction leaves out.
lwire_deg   deg   coil_deg 0.04n

.ends lna
