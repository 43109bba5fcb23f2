* ----------------------------------------------------------------------------
* cascode_bias.spice : cascode gate divider, bypass and RF return
* ----------------------------------------------------------------------------

.subckt cascode_bias vdd vcas vss

* divider, about 0.65 of vdd at 28 uA
xr1 vdd  vcas vss sky130_fd_pr__res_high_po w=0.35 l=21.66
xr2 vcas vss  vss sky130_fd_pr__res_high_po w=0.35 l=40.74

* cascode gate bypass, 11 pF
xcb1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RF return of the drain coil, 100 pF
* The tank current must close here rather than through the supply wiring.
* Fifty-five 1.8 pF units hold the 1 nH supply's share of the tank reactance
* near 2 %, so S21 moves less than 0.3 dB between that supply and a stiff
* rail.
xcr1  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr7  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr8  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr9  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr20 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr21 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr22 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr23 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr24 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr25 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr26 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr27 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr28 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr29 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr30 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr31 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr32 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr33 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr34 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr35 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr36 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr37 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr38 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr39 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr40 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr41 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr42 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr43 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr44 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr45 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr46 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr47 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr48 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr49 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr50 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr51 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr52 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr53 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr54 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr55 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends cascode_bias
