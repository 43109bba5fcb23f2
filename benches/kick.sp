LNA kick bench
* ----------------------------------------------------------------------------
* kick.sp : output ringing after a 1 mV input step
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

* step, source and load
* 1 mV with a 20 ps edge, 2 ns after the operating point
vkick  sig   0 dc 0 pwl(0 0 2n 0 2.02n 1m)
rsrc   sig   rfin 50
rload  rfout 0    50

.control
set num_threads=1
save v(rfout)

* 40 ns after the step, at 2 ps or finer for ringing up to 40 GHz
tran 2p 42n 0 2p
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(rfout)
.endc

.end
