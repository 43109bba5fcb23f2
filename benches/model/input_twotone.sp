LNA model block, input stage two-tone
* ----------------------------------------------------------------------------
* input_twotone.sp : drain current of two -30 dBm tones, drain held
* ----------------------------------------------------------------------------

* -30 dBm available from 50 ohm is 20 mV open-circuit amplitude, each tone.
.param tone_amplitude=0.02

* Tolerances as the whole LNA's two-tone bench, for the same 10 ps step.
.options reltol=1e-4 vntol=1e-8 abstol=1e-13

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

* input network, core and bias, as in the top cell
xinput rfin  rfac deg 0                  lna_input
xcore  rfac  deg  drain rfout iref vdd 0 0 lna_core
xbias  vdd   iref 0                      cgm_bias

* drain held at the supply
vdrain drain 0 dc {vdd}

* tones and load
vtone1 sig1  0    dc 0 sin(0 {tone_amplitude} 2.44e9)
vtone2 sig   sig1 dc 0 sin(0 {tone_amplitude} 2.46e9)
rsrc   sig   rfin 50
rload  rfout 0    50

.control
set num_threads=1

* 10 ns to settle, then one 20 MHz beat period at 10 ps
tran 10p 60n 0 10p
let drain_i = i(vdrain)
linearize drain_i
set wr_singlescale
set wr_vecnames
wrdata input_twotone.txt drain_i
.endc

.end
