LNA model block, bias settling
* ----------------------------------------------------------------------------
* bias_settle.sp : core current after the supply ramps from 0 V
* ----------------------------------------------------------------------------

* supply ramp in 1 us, as the whole LNA's power-up bench
vsup  vsrc 0 pwl(0 0 1u {vdd})
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

* input network, core and bias, as in the top cell
xinput rfin  rfac deg 0                  lna_input
xcore  rfac  deg  drain rfout iref vdd 0 0 lna_core
xbias  vdd   iref 0                      cgm_bias

* drain held, following the supply
vdrain drain 0 pwl(0 0 1u {vdd})

* source and load, no signal
rsrc  rfin  0 50
rload rfout 0 50

.control
set num_threads=1
tran 10n 15u 0 20n
let core_i = -i(vdrain)
set wr_singlescale
set wr_vecnames
wrdata bias_settle.txt v(vdd) core_i
.endc

.end
