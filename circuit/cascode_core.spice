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
* C1 in series with C2 tunes 2 nH to 2.47 GHz on the extracted core, loaded
* Q near 3, and maps 50 ohm to about 150 ohm at the drain. The units stay
* within the 30 um that the kit's MIM generator draws. Each names its top
* plate first, so C1's bottom plate sits on the tap and C2's on vss.
xc1a drain tap sky130_fd_pr__cap_mim_m3_1 w=22.67 l=22.67
xc1b drain tap sky130_fd_pr__cap_mim_m3_1 w=22.67 l=22.67
xc1c drain tap sky130_fd_pr__cap_mim_m3_1 w=22.67 l=22.67
xc2a tap   vss sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37
xc2b tap   vss sky130_fd_pr__cap_mim_m3_1 w=23.37 l=23.37

* drain snubber, 100 ohm and 0.2 pF
* M2's drain-source capacitance and the capacitance at its source give the
* drain a negative conductance that grows with frequency, and more so with
* inductance in the cascode gate's bypass path, which is not extracted. The
* snubber loads the drain above the band for about 0.6 dB of S21 at
* 2.44 GHz. The resistor is 0.01 um over the kit's minimum length, which
* Magic's full rules refuse.
xcsnub drain snub sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrsnub snub  vss  vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends cascode_core
