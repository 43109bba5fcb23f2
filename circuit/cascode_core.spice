* ----------------------------------------------------------------------------
* cascode_core.spice : input device, cascode and capacitive output tap
* ----------------------------------------------------------------------------

.subckt cascode_core rfg deg drain tap vcas vss_in vss

* input and cascode devices
* Each is 20 islands of the replica's own 16 fingers, so that every finger
* of the mirror sees the same diffusion ends. Fingers of 1.5 um keep the
* gate resistance under 2 ohm with one poly contact a finger.
xm1 mid   rfg  deg vss_in sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=320 ad=69.6 as=78.3 pd=572.8 ps=644.4
xm2 drain vcas mid vss_in sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=320 ad=69.6 as=78.3 pd=572.8 ps=644.4

* cascode gate bypass, local
* MOS capacitors in M2's ring, in two halves directly over M2's gates. Their
* return runs through the ring's ends, so the loop to M2's gates can reach
* about 0.1 nH. Each half reaches vcas through two 100 ohm resistors in
* parallel, about 25 ohm for the two halves together, which damps that
* loop. Joined directly, 0.02 nH of loop takes K below 1 near 40 GHz. The
* 1 um gate keeps the channel's series resistance small at 20 GHz.
xcba   vss_in vcas_a vss_in vss_in sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60 ad=43.5 as=44.225 pd=317.4 ps=322.69
xcbb   vss_in vcas_b vss_in vss_in sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60 ad=43.5 as=44.225 pd=317.4 ps=322.69
xrcba1 vcas   vcas_a vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcba2 vcas   vcas_a vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcbb1 vcas_b vcas   vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcbb2 vcas_b vcas   vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51

* output tap
* C1 in series with C2 tunes 2 nH to about 2.45 GHz on the extracted core, loaded
* Q near 3, and maps 50 ohm to about 150 ohm at the drain. Each unit names
* its top plate first, so C1's bottom plate sits on the tap and C2's on vss.
xc1a drain tap sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
xc1b drain tap sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
xc1c drain tap sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
xc2a tap   vss sky130_fd_pr__cap_mim_m3_1 w=23.14 l=23.14
xc2b tap   vss sky130_fd_pr__cap_mim_m3_1 w=23.14 l=23.14

* drain snubber, 100 ohm and 0.2 pF
* It returns on vss_in, the ground of M1, M2 and the cascode bypass. Returned
* on vss instead, the drain current closes through both ground bonds above
* the band, and 0.2 nH on each takes K below 1 near 8 GHz. The resistor is
* 0.01 um over the kit's minimum length, which Magic's full rules refuse.
xcsnub drain snub sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrsnub snub  vss_in vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends cascode_core
