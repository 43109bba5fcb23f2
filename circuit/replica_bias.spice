* ----------------------------------------------------------------------------
* replica_bias.spice : 1:20 replica mirror, choke and input coupling
* ----------------------------------------------------------------------------

.subckt replica_bias iref rfac rfg vcas vss_in

* replica stack, one island of 16 fingers, as each of the core's twenty
xmr1 mid  iref vss_in vss_in sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xmr2 iref vcas mid    vss_in sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22

* bias choke
* about 20 kohm, so its noise share stays near 0.014 and above 10 kohm at the low corner
xrchoke iref rfg vss_in sky130_fd_pr__res_high_po w=0.35 l=20.5

* input coupling
* 5 pF is -j13 ohm at 2.44 GHz, small against the gate network. The
* bottom plates sit on rfac, so their substrate capacitance loads the coil
* side rather than M1's gate.
xcc1 rfg rfac sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc2 rfg rfac sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc3 rfg rfac sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends replica_bias
