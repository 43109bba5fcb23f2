* ----------------------------------------------------------------------------
* lna.spice : 2.4 GHz LNA top, coils around the core
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------

.subckt lna_input rfin rfac deg vss_in

* gate and degeneration coils, Q 8 at 2.44 GHz
* Lg and Ls are tuned for the input match on the extracted core. Ls returns
* to the core's vss_in pin beside deg.
xlg rfin     rfac   coil l={lg}
xls coil_deg vss_in coil l={ls}

* estimated wiring to the core's rfac and deg pins
cwire_rfac  rfac  vss_in 20f
cwire_deg   deg   vss_in 30f

* The core's deg bus adds about 0.04 nH in series with Ls, which the
* extraction leaves out.
lwire_deg   deg   coil_deg 0.04n

.ends lna_input

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------

.subckt lna_tank drain rfout vdd vss

* drain coil, Q 8 at 2.44 GHz
xld drain vdd coil l={ld}

* estimated wiring to the core's drain pin and to the output pad
cwire_drain drain vss 30f
cwire_tap   rfout vss 20f

.ends lna_tank

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------
* The drawn core's own wiring comes from its extraction, so only the runs
* outside it are estimated in the two cells above.

* coils, tuned on the extracted core, and the couplings k of Lg to Ld and Ls
.param lg=5.2n ls=0.55n ld=2n
.param coil_coupling=0 coil_coupling_ls=0

* The input stage and the tank each have their own ground pin. cgm_bias
* shares the input's, which also ties the substrate.
.subckt lna rfin rfout vdd vss_in vss

xinput rfin  rfac deg vss_in                      lna_input
xcore  rfac  deg  drain rfout iref vdd vss vss_in lna_core
xtank  drain rfout vdd vss                        lna_tank
xbias  vdd   iref vss_in                          cgm_bias

* Lg to Ld coupling
* ngspice's K card cannot name an inductor inside a subcircuit's instance,
* so the mutual inductance M = k sqrt(Lg Ld) is built on the coils' own
* nodes. The voltage M di/dt that one coil induces in the other is placed in
* series with the other's loss resistor, as its Norton current across that
* resistor. An inductor's own voltage is L di/dt, so each transconductance
* is k / sqrt(Rg Rd) at every frequency, with the dots at rfin and drain.
* The Q of 8 at 2.44 GHz repeats the coil's defaults. tests/test_coil_coupling.py
* compares the pair with a K card on the flattened names.
gcouple_lg rfac xinput.xlg.mid drain xtank.xld.mid {coil_coupling*8/(6.283185307*2.44e9*sqrt(lg*ld))}
gcouple_ld vdd  xtank.xld.mid  rfin  xinput.xlg.mid {coil_coupling*8/(6.283185307*2.44e9*sqrt(lg*ld))}

* Lg to Ls coupling, built the same way, with the dots at rfin and at the
* deg end of Ls
gcouple_lg_ls rfac   xinput.xlg.mid xinput.coil_deg xinput.xls.mid {coil_coupling_ls*8/(6.283185307*2.44e9*sqrt(lg*ls))}
gcouple_ls_lg vss_in xinput.xls.mid rfin            xinput.xlg.mid {coil_coupling_ls*8/(6.283185307*2.44e9*sqrt(lg*ls))}

.ends lna
