* Inductively degenerated stage, drain held
* ----------------------------------------------------------------------------
* degenerated_stage.sp : linear stage matched to 50 ohm at 2.44 GHz
* ----------------------------------------------------------------------------

* gm 0.1 S and Cgs 0.5 pF give omega_T = 2e11 rad/s. Ls = 50 Cgs / gm
* = 0.25 nH makes the real part 50 ohm, and Lg + Ls resonates with Cgs at
* 2.44 GHz (8.5092 nH in all). Matched, the drain current over the source
* voltage is omega_T / (2 omega_0 Rs) = 0.130455 S.

vsig   sig   0     dc 0 ac 1
rsrc   sig   in    50
lg     in    gate  8.259237n
cgs    gate  src   0.5p
gdev   drain src   gate src 0.1
ls     src   0     0.25n
vdrain drain 0     dc 0

.control
set num_threads=1
ac lin 21 2.34e9 2.54e9
let gm_re = real(i(vdrain) / v(sig))
let gm_im = imag(i(vdrain) / v(sig))
set wr_singlescale
set wr_vecnames
wrdata input_ac.txt gm_re gm_im
.endc

.end
