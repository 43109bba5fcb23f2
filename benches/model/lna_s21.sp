LNA model comparison, whole LNA
* ----------------------------------------------------------------------------
* lna_s21.sp : S21 of the whole LNA on transistors at 2.44 GHz
* ----------------------------------------------------------------------------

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
sp lin 1 2.44e9 2.44e9
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
print s21_re s21_im
.endc

.end
