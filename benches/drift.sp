LNA drift bench
* ----------------------------------------------------------------------------
* drift.sp : S21 over supply and temperature, with headroom
* ----------------------------------------------------------------------------

.include ../circuit/lna.spice
.include ../circuit/coil.spice
.param vdd=1.8

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

xdut rfin rfout vdd 0 lna

* ports, 50 ohm
vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* headroom at the corner itself
op
let m1_margin_mv  = 1000 * (@m.xdut.xcore.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_mv  = 1000 * (@m.xdut.xcore.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let mr1_margin_mv = 1000 * (@m.xdut.xcore.xreplica.xmr1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xreplica.xmr1.msky130_fd_pr__nfet_01v8[vdsat])
let mr2_margin_mv = 1000 * (@m.xdut.xcore.xreplica.xmr2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xreplica.xmr2.msky130_fd_pr__nfet_01v8[vdsat])
let core_ma = 1000 * (v(vdd) - v(xdut.xld.mid)) / 3.8327
print m1_margin_mv m2_margin_mv mr1_margin_mv mr2_margin_mv core_ma

* S21 over supply and temperature
let s21_table = vector(9)
set table_plot = $curplot
let index = 0
foreach celsius -40 27 105
  option temp = $celsius
  foreach volts 1.62 1.80 1.98
    alter vsup dc = $volts
    sp lin 1 2.44e9 2.44e9
    let s21_point = db(S_2_1)
    set point_plot = $curplot
    setplot $table_plot
    let s21_table[index] = {$point_plot}.s21_point
    let index = index + 1
    destroy $point_plot
  end
end

* reference point 1.80 V, 27 C, entry 4 counting from 0
let s21_typical = s21_table[4]
let s21_drift_db = vecmax(abs(s21_table - s21_typical))
let s21_low_db = vecmin(s21_table)
let s21_high_db = vecmax(s21_table)
print s21_table
print s21_typical s21_drift_db s21_low_db s21_high_db
.endc

.end
