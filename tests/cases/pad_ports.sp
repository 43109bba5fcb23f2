* 3 dB resistive pad between S-parameter ports, noise figure at 290 K
* ----------------------------------------------------------------------------
* pad_ports.sp : port sources as the noise figure's source and load
* ----------------------------------------------------------------------------

* The pad of pad_3db.sp, driven and loaded by ports instead of noiseless
* resistors. A port's own 50 ohm makes no noise in .noise and the second
* port's ac value does not enter the gain, so it must read 3.0103 dB too.

.temp 16.85

* Bench ends
vport1 in  0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

* Pad
rseries_in   in   mid  8.578644
rshunt       mid  0    141.421356
rseries_out  mid  out  8.578644

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vport1 lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
