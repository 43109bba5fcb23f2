LNA power-up bench
* ----------------------------------------------------------------------------
* powerup.sp : start from a 0 V supply, then a tone
* ----------------------------------------------------------------------------

.include ../circuit/lna.spice
.include ../circuit/coil.spice
.include ../circuit/cgm_bias.spice
.param vdd=1.8

* timing
* The supply ramps in 1 us and the quiet window runs 10 to 15 us. The tone
* starts at 15 us, settles for 10 ns and is read over 25 ns (61 cycles).
.param tone_start=15u

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 pwl(0 0 1u {vdd})
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

xdut rfin rfout vdd 0 0 lna

* source and load, 50 ohm
* -30 dBm available from 50 ohm is 20 mV open-circuit amplitude.
vtone sig   0    dc 0 sin(0 0.02 2.44e9 {tone_start})
rsrc  sig   rfin 50
rload rfout 0    50

* time-step grid
* ngspice takes a time point at every edge of this pulse, so the tone window
* gets 40 or more points a cycle while the start-up keeps coarse steps.
vgrid grid 0 pulse(0 1 {tone_start} 9p 9p 1p 20p)
rgrid grid 0 1k

.control
set num_threads=1
tran 10n 15.035u 0 20n

* core current, from the drop across the drain coil's 3.8327 ohm
let core_i = (v(vdd) - v(xdut.xtank.xld.mid)) / 3.8327
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd) i(vsup) v(rfout) core_i
.endc

.end
