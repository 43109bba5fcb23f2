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
* 50 ohm to about 150 ohm at the drain. Units stay within the 30 um that
* the kit's MIM generator draws, and each names its top plate first, so
* C1's bottom plate sits on the tap and C2's on vss.
xc1a drain tap sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xc1b drain tap sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xc1c drain tap sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
xc2a tap   vss sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46
xc2b tap   vss sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46

.ends cascode_core
