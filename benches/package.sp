LNA package bench
* ----------------------------------------------------------------------------
* package.sp : S-parameters and noise figure through bonds and pads
* ----------------------------------------------------------------------------

.include ../circuit/lna.spice
.include ../circuit/coil.spice
.include ../circuit/cgm_bias.spice
.param vdd=1.8

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

* package
* Each signal and supply pin has a 0.1 pF pad on the bench ground, then a
* 1 nH bond to the die. Each ground pin has its own bond of lground.
.param lground=0.2n
cpad_rfin    rfin       0          0.1p
lbond_rfin   rfin       die_rfin   1n
cpad_rfout   rfout      0          0.1p
lbond_rfout  rfout      die_rfout  1n
cpad_vdd     vdd        0          0.1p
lbond_vdd    vdd        die_vdd    1n
lbond_vss_in die_vss_in 0          {lground}
lbond_vss    die_vss    0          {lground}

xdut die_rfin die_rfout die_vdd die_vss_in die_vss lna

* ports, 50 ohm
* A port's own 50 ohm is noiseless in .noise, so the noise run below sees
* the noiseless source and load of the noise bench.
vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* noise, grid of the noise bench
* It runs first because the sp runs below take noise plot names too.
noise v(rfout) vport1 lin 51 2.2e9 2.7e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum

* grids of the sparam bench
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p lna.s2p
sp lin 22 2.400e9 2.484e9
let Rbase = 50
wrs2p band.s2p
sp lin 301 10e9 40e9
let Rbase = 50
wrs2p lna40.s2p
.endc

.end
