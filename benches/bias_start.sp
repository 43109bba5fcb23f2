cgm_bias start-up bench
* ----------------------------------------------------------------------------
* bias_start.sp : cgm_bias start-up, slow ramp and supply dip
* ----------------------------------------------------------------------------

.param vdd=1.8
.include ../circuit/cgm_bias.spice

* ----------------------------------------------------------------------------
* Supply and load
* ----------------------------------------------------------------------------

* One PWL serves all three cases. The runs change tramp and tdip with
* alterparam, and a dip placed after the end of a run never happens.
.param tramp=1u  tdip=1  vlow=0.6
.param tfall=1u  thold=10u  trise=1u

vsup  supply 0    pwl(0 0  {tramp} {vdd}  {tdip} {vdd}  {tdip+tfall} {vlow}
+                     {tdip+tfall+thold} {vlow}  {tdip+tfall+thold+trise} {vdd})
lsup  supply feed 1n
rsup  feed   vdd  0.5

* 90 % supply mark
vmark mark   0    {0.9*vdd}

xdut  vdd iref 0 cgm_bias

* input device replica as load
vload iref   load 0
xload load   load 0 0 sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=6 ad=3.248 as=4.331 pd=24.14 ps=32.19

* Trapezoidal integration rings from point to point on the supply inductor
* once the circuit has settled, so gear is used.
.options method=gear

.save v(vdd) v(mark) i(vload) i(vsup)
.save @m.xdut.xmkick.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmpull4.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Case 1: 1 us ramp
* ----------------------------------------------------------------------------

tran 20n 40u
let iload  = i(vload)
let istart = abs(@m.xdut.xmkick.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmpull4.msky130_fd_pr__pfet_01v8[id])
meas tran t90    when v(vdd)=v(mark) rise=1
meas tran ifinal avg  iload   from=35u to=40u
meas tran iend   find iload   at=40u
meas tran istop  find istart  at=40u
meas tran isup   avg  i(vsup) from=35u to=40u

* A failed meas leaves its vector undefined in this plot, so every figure is
* guarded and printed as nan when one of its inputs is missing.
if ifinal > 0
  let error = abs(iload - ifinal)/ifinal
  meas tran tin when error=0.01 fall=last
end
if (ifinal > 0) and (t90 > 0) and (tin > 0)
  let iref_fast_ua   = 1e6*ifinal
  let settle_fast_us = 1e6*(tin - t90)
  if settle_fast_us < 0
    let settle_fast_us = 0
  end
  echo "iref_fast_ua = $&iref_fast_ua"
  echo "settle_fast_us = $&settle_fast_us"
else
  echo "iref_fast_ua = nan"
  echo "settle_fast_us = nan"
end
if (iend > 0) and (istop > 0) and (isup < 0)
  let iref_op_ua      = 1e6*iend
  let startup_leak_ua = 1e6*istop
  let supply_ua       = -1e6*isup
  echo "iref_op_ua = $&iref_op_ua"
  echo "startup_leak_ua = $&startup_leak_ua"
  echo "supply_ua = $&supply_ua"
else
  echo "iref_op_ua = nan"
  echo "startup_leak_ua = nan"
  echo "supply_ua = nan"
end

* ----------------------------------------------------------------------------
* Case 2: 1 ms ramp
* ----------------------------------------------------------------------------

alterparam tramp=1m
reset
tran 0.5u 1.2m
let iload = i(vload)
meas tran t90    when v(vdd)=v(mark) rise=1
meas tran ifinal avg  iload from=1.15m to=1.2m
if ifinal > 0
  let error = abs(iload - ifinal)/ifinal
  meas tran tin when error=0.01 fall=last
end
if (ifinal > 0) and (t90 > 0) and (tin > 0)
  let iref_slow_ua   = 1e6*ifinal
  let settle_slow_us = 1e6*(tin - t90)
  if settle_slow_us < 0
    let settle_slow_us = 0
  end
  echo "iref_slow_ua = $&iref_slow_ua"
  echo "settle_slow_us = $&settle_slow_us"
else
  echo "iref_slow_ua = nan"
  echo "settle_slow_us = nan"
end

* ----------------------------------------------------------------------------
* Case 3: dip to 0.6 V from the settled state
* ----------------------------------------------------------------------------

alterparam tramp=1u
alterparam tdip=20u
reset
tran 20n 70u
let iload = i(vload)
meas tran t90    when v(vdd)=v(mark) rise=2
meas tran ifinal avg  iload from=65u to=70u
if ifinal > 0
  let error = abs(iload - ifinal)/ifinal
  meas tran tin when error=0.01 fall=last
end
if (ifinal > 0) and (t90 > 0) and (tin > 0)
  let iref_dip_ua   = 1e6*ifinal
  let settle_dip_us = 1e6*(tin - t90)
  if settle_dip_us < 0
    let settle_dip_us = 0
  end
  echo "iref_dip_ua = $&iref_dip_ua"
  echo "settle_dip_us = $&settle_dip_us"
else
  echo "iref_dip_ua = nan"
  echo "settle_dip_us = nan"
end
.endc
.end
