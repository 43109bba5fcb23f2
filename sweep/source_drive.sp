* source_drive.sp : one source-impedance point, noise, gain and two tones
* ----------------------------------------------------------------------------

.lib ${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ${LNA}
.include ${CIRCUIT}/coil.spice
.include ${CIRCUIT}/lna_core.spice
.include ${CIRCUIT}/cascode_core.spice
.include ${CIRCUIT}/replica_bias.spice
.include ${CIRCUIT}/cascode_bias.spice
.include ${BIAS}

.param vdd=1.8 amplitude=${AMPLITUDE} turns=${TURNS}
.temp 27

* reltol 1e-4 holds the transient step at exactly 10 ps once it has started,
* so interp only shifts the grid. Tighter tolerances cut single steps, and the
* interpolation then leaves spurs close to the IM3 level.
.option interp reltol=1e-4 vntol=1e-8 abstol=1e-13

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0   dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

xdut rfin rfout vdd 0 0 lna

* 50 ohm source, two tones
vtone1  src mid dc 0 ac 1 sin(0 {amplitude} 2.44e9)
vtone2  mid 0   dc 0 sin(0 {amplitude} 2.46e9)
rsource src pri 50 noisy=0

* ideal transformer, 50 ohm to R
esec sec0 0   pri 0 {turns}
vsec sec0 sec dc 0
fpri pri  0   vsec {turns}

* source reactance
${REACTANCE}

rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

noise v(rfout) vtone1 lin 1 2.44e9 2.44e9
wrdata noise.txt inoise_spectrum

ac lin 1 2.44e9 2.44e9
let gain_mag = mag(v(rfout))
wrdata gain.txt gain_mag

* 10 ns settling, then one 50 ns beat period
save rfout vsup#branch
tran 10p 60n 0 10p
wrdata twotone.txt v(rfout) i(vsup)
.endc

.end
