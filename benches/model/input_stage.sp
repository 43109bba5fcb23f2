LNA model block, input stage
* ----------------------------------------------------------------------------
* input_stage.sp : drain current over source voltage, with noise
* ----------------------------------------------------------------------------

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

* input network, core and bias, as in the top cell
xinput rfin  rfac deg 0                  lna_input
xcore  rfac  deg  drain rfout iref vdd 0 0 lna_core
xbias  vdd   iref 0                      cgm_bias

* drain held at the supply
* The tank is replaced by an ideal source, so the current in it is the
* stage's short-circuit drain current and the tap sees no drain swing.
vdrain drain 0 dc {vdd}
hsense sense 0 vdrain 1

* source and load, noiseless
vsig  sig   0    dc 0 ac 1
rsrc  sig   rfin 50 noisy=0
rload rfout 0    50 noisy=0

.control
set num_threads=1

* band shape, 10 MHz grid holding 2.44 GHz
ac lin 21 2.34e9 2.54e9
let gm_re = real(i(vdrain) / v(sig))
let gm_im = imag(i(vdrain) / v(sig))
set wr_singlescale
set wr_vecnames
wrdata input_ac.txt gm_re gm_im

* drain current noise, 1 ohm sense, and its share referred to the source
noise v(sense) vsig lin 1 2.44e9 2.44e9
setplot noise1
wrdata input_noise.txt onoise_spectrum inoise_spectrum
.endc

.end
