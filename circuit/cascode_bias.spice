* ----------------------------------------------------------------------------
* cascode_bias.spice : cascode gate divider and RF return
* ----------------------------------------------------------------------------

.subckt cascode_bias vdd vcas vss_in vss

* divider, 0.68 of vdd at 28 uA
xr1 vdd  vdiv   vss_in sky130_fd_pr__res_high_po w=0.35 l=19.97
xr2 vdiv vss_in vss_in sky130_fd_pr__res_high_po w=0.35 l=42.43

* divider bypass, about 3 pF on the divider's own tap
* The three units fill the room that the band leaves beside the divider,
* within the generator's 30 um. They reach vcas only through Rdiv, about
* 2.9 kohm, so the damped bypass beside M2 stays the cascode gates' only RF
* path. A MIM joined to vcas directly would short its 25 ohm dampers, and
* the gate loop then oscillates near 20 GHz, which a capacitance-only
* extraction does not show. Rdiv carries no DC, because vcas feeds gates
* alone, and it adds about 15 ns to vcas's settling through Cb.
xcdiva vdiv vss_in sky130_fd_pr__cap_mim_m3_1 w=16 l=30
xcdivb vdiv vss_in sky130_fd_pr__cap_mim_m3_1 w=16 l=30
xcdivc vdiv vss_in sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5
xrdiv  vcas vdiv   vss_in sky130_fd_pr__res_high_po w=0.35 l=2

* RF return of the drain coil, 100 pF
* The tank current must close here rather than through the supply wiring,
* and on the tank's own ground. Each of the thirty stacks is a 30 um
* cap_mim_m3_1 under a 26 um cap_mim_m3_2 that share the metal 4 plate on
* vdd, so vss is the bottom plate of the lower unit and the top plate of
* the upper one.
xcr1a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr1b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr2a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr3a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr4a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr5a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr6a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr7a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr7b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr8a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr8b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr9a  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr9b  vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr10a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr10b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr11a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr11b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr12a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr12b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr13a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr13b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr14a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr14b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr15a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr15b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr16a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr16b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr17a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr17b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr18a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr18b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr19a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr19b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr20a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr20b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr21a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr21b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr22a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr22b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr23a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr23b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr24a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr24b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr25a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr25b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr26a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr26b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr27a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr27b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr28a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr28b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr29a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr29b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30
xcr30a vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr30b vss vdd sky130_fd_pr__cap_mim_m3_2 w=26 l=30

.ends cascode_bias
