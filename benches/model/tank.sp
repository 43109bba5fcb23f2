LNA model block, tank
* ----------------------------------------------------------------------------
* tank.sp : output voltage over drain current, with noise
* ----------------------------------------------------------------------------

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

* the top cell's blocks
xinput rfin  rfac deg 0                  lna_input
xcore  rfac  deg  drain rfout iref vdd 0 0 lna_core
xtank  drain rfout vdd 0                 lna_tank
xbias  vdd   iref 0                      cgm_bias

* current into the drain
idrain 0 drain dc 0 ac 1

* source and load, noiseless, source voltage off
rsrc  rfin  0 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1

* band shape, 10 MHz grid holding 2.44 GHz
ac lin 21 2.34e9 2.54e9
let zt_re = real(v(rfout))
let zt_im = imag(v(rfout))
set wr_singlescale
set wr_vecnames
wrdata tank_ac.txt zt_re zt_im

* every device's noise at the output
noise v(rfout) idrain lin 1 2.44e9 2.44e9
setplot noise1
wrdata tank_noise.txt onoise_spectrum
.endc

.end
