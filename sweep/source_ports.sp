* source_ports.sp : retuned two-port between 50 ohm ports
* ----------------------------------------------------------------------------

.lib ${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ${LNA}
.include ${CIRCUIT}/coil.spice
.include ${CIRCUIT}/lna_core.spice
.include ${CIRCUIT}/cascode_core.spice
.include ${CIRCUIT}/replica_bias.spice
.include ${CIRCUIT}/cascode_bias.spice
.include ${BIAS}

.param vdd=1.8
.temp 27

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0   dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

xdut rfin rfout vdd 0 0 lna

* ports, 50 ohm
vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* linear 10 MHz grid, holds 2.440 GHz
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p lna.s2p
.endc

.end
