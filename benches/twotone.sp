LNA two-tone bench
* ----------------------------------------------------------------------------
* twotone.sp : input IP3 from two -30 dBm tones
* ----------------------------------------------------------------------------

.include ../circuit/lna.spice
.include ../circuit/coil.spice
.include ../circuit/cgm_bias.spice
.param vdd=1.8

* tones
* -30 dBm available from 50 ohm is 20 mV open-circuit amplitude, each tone.
.param tone_amplitude=0.02

* Tight tolerances hold the step at 10 ps, so the resampled output carries
* no spur near the IM3 level (a 1 ps, reltol 1e-6 run gave IIP3 within 0.02 dB).
.options reltol=1e-4 vntol=1e-8 abstol=1e-13

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

xdut rfin rfout vdd 0 0 lna

* source and load, 50 ohm
vtone1 sig1 0   dc 0 sin(0 {tone_amplitude} 2.44e9)
vtone2 sig  sig1 dc 0 sin(0 {tone_amplitude} 2.46e9)
rsrc   sig  rfin 50
rload  rfout 0   50

.control
set num_threads=1

* 10 ns to settle, then one 20 MHz beat period at 10 ps
tran 10p 60n 0 10p
* core current, from the drop across the drain coil (2 nH at Q 8 is 3.8327 ohm)
let core_i = (v(vdd) - v(xdut.xtank.xld.mid)) / 3.8327
linearize v(rfout) core_i
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(rfout) core_i
.endc

.end
