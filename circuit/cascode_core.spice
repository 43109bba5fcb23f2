* ----------------------------------------------------------------------------
* cascode_core.spice : input device, cascode and capacitive output tap
* ----------------------------------------------------------------------------

.subckt cascode_core rfg deg drain tap vcas vss

* input and cascode devices
* 120 fingers of 4 um, wide so the gate coil (and its loss) stays small
xm1 mid  rfg  deg vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38
* same array as M1, so both share one finger pitch and the replica pattern
xm2 drain vcas mid vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38

* output tap
* C1 in series with C2 tunes 2 nH to 2.47 GHz, loaded Q near 3, and maps
* 50 ohm to about 150 ohm at the drain
xc1 drain tap sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xc2 tap   vss sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5

.ends cascode_core
