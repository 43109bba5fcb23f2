* RC two-port on the sparam grid, Touchstone format check
* ----------------------------------------------------------------------------
* sp_format.sp : ngspice wrs2p output on the testbench grid
* ----------------------------------------------------------------------------

vport1  a  0  dc 0 ac 1 portnum 1 z0 50
vport2  c  0  dc 0 ac 1 portnum 2 z0 50
rseries a  b  10
cseries b  c  1p
rshunt  b  0  200

.control
set num_threads=1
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
