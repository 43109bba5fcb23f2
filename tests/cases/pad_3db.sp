* 3 dB resistive pad, noise figure at 290 K
* ----------------------------------------------------------------------------
* pad_3db.sp : matched 3 dB pad for the noise figure method
* ----------------------------------------------------------------------------

* A matched pad at 290 K has a noise figure equal to its loss. The T pad is
* cut for a power ratio of exactly 2, so it must read 10 log10(2) = 3.0103 dB.
*   series = 50 (sqrt(2) - 1) / (sqrt(2) + 1) = 8.578644 ohm
*   shunt  = 2 x 50 sqrt(2) / (2 - 1)          = 141.421356 ohm

.temp 16.85

* Bench ends, noiseless as in the noise bench
vsrc   src  0    dc 0 ac 1
rsrc   src  in   50 noisy=0
rload  out  0    50 noisy=0

* Pad
rseries_in   in   mid  8.578644
rshunt       mid  0    141.421356
rseries_out  mid  out  8.578644

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
