LNA drift bench
* ----------------------------------------------------------------------------
* drift.sp : S21 over supply and temperature, with headroom
* ----------------------------------------------------------------------------

.include ../circuit/lna.spice
.include ../circuit/lna_core.spice
.include ../circuit/cgm_bias.spice
.include ../circuit/coil.spice
.param vdd=1.8

* supply, 1 nH and 0.5 ohm of wiring
vsup  vsrc 0 dc {vdd}
rsup  vsrc vsw 0.5
lsup  vsw  vdd 1n

* The LNA's top cell is written out here, as in circuit/lna.spice, and not
* instantiated as lna. signoff maps a probe of a core net onto the extracted
* core only where the deck instantiates the core itself, and the sense
* fingers below probe inner nets of the core. Keep these lines equal to the
* top cell.
xinput rfin  rfac deg 0                  lna_input
xcore  rfac  deg  drain rfout iref vdd 0 0 lna_core
xtank  drain rfout vdd 0                 lna_tank
xbias  vdd   iref 0                      cgm_bias
gcouple_lg rfac xinput.xlg.mid drain xtank.xld.mid {coil_coupling*8/(6.283185307*2.44e9*sqrt(lg*ld))}
gcouple_ld vdd  xtank.xld.mid  rfin  xinput.xlg.mid {coil_coupling*8/(6.283185307*2.44e9*sqrt(lg*ld))}
gcouple_lg_ls rfac xinput.xlg.mid xinput.coil_deg xinput.xls.mid {coil_coupling_ls*8/(6.283185307*2.44e9*sqrt(lg*ls))}
gcouple_ls_lg 0    xinput.xls.mid rfin            xinput.xlg.mid {coil_coupling_ls*8/(6.283185307*2.44e9*sqrt(lg*ls))}

* ports, 50 ohm
vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Sense fingers
* ----------------------------------------------------------------------------
* The drawn core's devices are renumbered on extraction, so headroom is read
* from fingers of the deck's own. Each is one 4 x 0.15 um finger of the
* checked device, its terminals held at that device's node voltages by ideal
* sources, so it draws nothing from the circuit.
* The kit scales its corner and mismatch threshold shifts with total width,
* so a finger reads up to 2 mV from its device at the ss and ff corners and
* takes its own draw in a mismatch run.

* input device M1
em1_d     m1_d  0 xcore.xcore.mid    0 1
em1_g     m1_g  0 xcore.rfg          0 1
em1_s     m1_s  0 deg                0 1
xsense_m1 m1_d  m1_g  m1_s  0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode M2
em2_d     m2_d  0 drain              0 1
em2_g     m2_g  0 xcore.vcas         0 1
em2_s     m2_s  0 xcore.xcore.mid    0 1
xsense_m2 m2_d  m2_g  m2_s  0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica input Mr1
emr1_d    mr1_d 0 xcore.xreplica.mid 0 1
emr1_g    mr1_g 0 iref               0 1
xsense_mr1 mr1_d mr1_g 0    0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica cascode Mr2
emr2_d    mr2_d 0 iref               0 1
emr2_g    mr2_g 0 xcore.vcas         0 1
emr2_s    mr2_s 0 xcore.xreplica.mid 0 1
xsense_mr2 mr2_d mr2_g mr2_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Headroom at the corner itself
* ----------------------------------------------------------------------------

op
let m1_margin_mv  = 1000 * (@m.xsense_m1.msky130_fd_pr__nfet_01v8[vds]  - @m.xsense_m1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_mv  = 1000 * (@m.xsense_m2.msky130_fd_pr__nfet_01v8[vds]  - @m.xsense_m2.msky130_fd_pr__nfet_01v8[vdsat])
let mr1_margin_mv = 1000 * (@m.xsense_mr1.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_mr1.msky130_fd_pr__nfet_01v8[vdsat])
let mr2_margin_mv = 1000 * (@m.xsense_mr2.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_mr2.msky130_fd_pr__nfet_01v8[vdsat])
let core_ma = 1000 * (v(vdd) - v(xtank.xld.mid)) / 3.8327
print m1_margin_mv m2_margin_mv mr1_margin_mv mr2_margin_mv core_ma

* ----------------------------------------------------------------------------
* S21 and headroom over supply and temperature
* ----------------------------------------------------------------------------

let s21_table = vector(9)
let m1_table  = vector(9)
let m2_table  = vector(9)
let mr1_table = vector(9)
let mr2_table = vector(9)
set table_plot = $curplot
let index = 0
foreach celsius -40 27 105
  option temp = $celsius
  foreach volts 1.62 1.80 1.98
    alter vsup dc = $volts

    op
    let m1_point  = 1000 * (@m.xsense_m1.msky130_fd_pr__nfet_01v8[vds]  - @m.xsense_m1.msky130_fd_pr__nfet_01v8[vdsat])
    let m2_point  = 1000 * (@m.xsense_m2.msky130_fd_pr__nfet_01v8[vds]  - @m.xsense_m2.msky130_fd_pr__nfet_01v8[vdsat])
    let mr1_point = 1000 * (@m.xsense_mr1.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_mr1.msky130_fd_pr__nfet_01v8[vdsat])
    let mr2_point = 1000 * (@m.xsense_mr2.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_mr2.msky130_fd_pr__nfet_01v8[vdsat])
    set op_plot = $curplot
    setplot $table_plot
    let m1_table[index]  = {$op_plot}.m1_point
    let m2_table[index]  = {$op_plot}.m2_point
    let mr1_table[index] = {$op_plot}.mr1_point
    let mr2_table[index] = {$op_plot}.mr2_point
    destroy $op_plot

    sp lin 1 2.44e9 2.44e9
    let s21_point = db(S_2_1)
    set point_plot = $curplot
    setplot $table_plot
    let s21_table[index] = {$point_plot}.s21_point
    destroy $point_plot

    let index = index + 1
  end
end

* reference point 1.80 V, 27 C, entry 4 counting from 0
let s21_typical = s21_table[4]
let s21_drift_db = vecmax(abs(s21_table - s21_typical))
let s21_low_db = vecmin(s21_table)
let s21_high_db = vecmax(s21_table)
print s21_table
print s21_typical s21_drift_db s21_low_db s21_high_db

let m1_margin_worst_mv  = vecmin(m1_table)
let m2_margin_worst_mv  = vecmin(m2_table)
let mr1_margin_worst_mv = vecmin(mr1_table)
let mr2_margin_worst_mv = vecmin(mr2_table)
print m1_table m2_table mr1_table mr2_table
print m1_margin_worst_mv m2_margin_worst_mv mr1_margin_worst_mv mr2_margin_worst_mv
.endc

.end
