* ----------------------------------------------------------------------------
* lna.spice : 2.4 GHz LNA top, coils around the core
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------

.subckt lna_input rfin rfac deg vss

* gate and degeneration coils, Q 8 at 2.44 GHz
* Lg and Ls are tuned for the input match on the extracted core.
xlg rfin     rfac  coil l=6n
xls coil_deg vss   coil l=0.41n

* estimated wiring to the core's rfac and deg pins
cwire_rfac  rfac  vss 20f
cwire_deg   deg   vss 30f

* The core's deg bus adds about 0.04 nH in series with Ls, which the
* extraction leaves out.
lwire_deg   deg   coil_deg 0.04n

.ends lna_input

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------

.subckt lna_tank drain rfout vdd vss

* drain coil, Q 8 at 2.44 GHz
xld drain vdd coil l=2n

* estimated wiring to the core's drain pin and to the output pad
cwire_drain drain vss 30f
cwire_tap   rfout vss 20f

.ends lna_tank

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------
* The drawn core's own wiring comes from its extraction, so only the runs
* outside it are estimated in the two cells above.

.subckt lna rfin rfout vdd vss

xinput rfin  rfac deg vss                  lna_input
xcore  rfac  deg  drain rfout iref vdd vss lna_core
xtank  drain rfout vdd vss                 lna_tank
xbias  vdd   iref vss                      cgm_bias

.ends lna
