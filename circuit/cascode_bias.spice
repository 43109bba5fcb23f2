* ----------------------------------------------------------------------------
* cascode_bias.spice : cascode gate divider, bypass and RF return
* ----------------------------------------------------------------------------

.subckt cascode_bias vdd vcas vss

* divider, about 0.62 of vdd at 30 uA
xr1 vdd  vcas vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr2 vcas vss  vss sky130_fd_pr__res_high_po w=0.35 l=38.9

* cascode gate bypass, 10 pF
xcb1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcb2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* RF return of the drain coil, 100 pF
* The tank current must close here rather than through the supply wiring.
* Twenty 5 pF units hold the 1 nH supply's share of the tank reactance near
* 2 %, so S21 moves less than 0.3 dB between that supply and a stiff rail.
xcr1  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr2  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr3  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr4  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr5  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr6  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr7  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr8  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr9  vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr20 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends cascode_bias
