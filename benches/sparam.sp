LNA S-parameter bench
* ----------------------------------------------------------------------------
* sparam.sp : two-port S-parameters, 0.1 to 40 GHz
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

* ports, 50 ohm
vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
* linear 10 MHz grid, K and Delta
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p lna.s2p

* S21 at 2.44 GHz, point 234
let s21_bench = db(S_2_1[234])
set bench_plot = $curplot

* band, 4 MHz grid holding both edges
sp lin 22 2.400e9 2.484e9
let Rbase = 50
wrs2p band.s2p

* above the grid, 100 MHz steps to 40 GHz
sp lin 301 10e9 40e9
let Rbase = 50
wrs2p lna40.s2p

* stiff rail
* Shorting the supply wiring shows how much of the tank's RF return still
* runs through it.
alter lsup = 1f
alter rsup = 1u
sp lin 1 2.44e9 2.44e9
let s21_stiff_db = db(S_2_1)
let s21_rail_db = abs(s21_stiff_db - {$bench_plot}.s21_bench)
print s21_stiff_db s21_rail_db
.endc

.end
