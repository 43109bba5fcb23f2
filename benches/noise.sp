LNA noise figure bench
* ----------------------------------------------------------------------------
* noise.sp : noise figure, 2.2 to 2.7 GHz, source at 290 K
* ----------------------------------------------------------------------------

.include ../circuit/lna.spice
.include ../circuit/coil.spice
.include ../circuit/cgm_bias.spice
.param vdd=1.8

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

xdut rfin rfout vdd 0 0 lna

* source and load
* Both are noiseless, so the post adds the source's own 290 K noise and a
* warm load does not read as amplifier noise.
vsig  sig 0 dc 0 ac 1
rsrc  sig rfin 50 noisy=0
rload rfout 0  50 noisy=0

.control
set num_threads=1
* 10 MHz grid, which holds the 2.44 GHz point that the post reads
noise v(rfout) vsig lin 51 2.2e9 2.7e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
