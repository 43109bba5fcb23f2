* extracted-style lna_core: four fingers each of M1 and M2, both orientations,
* and one finger of each bypass half behind its resistors
.subckt lna_core rfac deg drain tap iref vdd vss vss_in
X0 xcore_mid rfg deg vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X1 deg rfg xcore_mid vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X2 xcore_mid rfg deg vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X3 deg rfg xcore_mid vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83
+ as=0.2475 ps=1.83 w=1.5 l=0.15
X4 drain vcas xcore_mid vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X5 xcore_mid vcas drain vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X6 drain vcas xcore_mid vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X7 xcore_mid vcas drain vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X8 vss_in net_125_665_44_21 vss_in vss_in sky130_fd_pr__nfet_01v8 ad=0.725 pd=6.29 as=0.725 ps=6.29 w=5 l=1
X9 vss_in net_7_575_44_43 vss_in vss_in sky130_fd_pr__nfet_01v8 ad=0.725 pd=6.29 as=0.725 ps=6.29 w=5 l=1
X10 iref vcas xreplica_mid vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X11 xreplica_mid iref vss_in vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X12 vss_in vss_in vss_in vss_in sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X13 rfg rfac sky130_fd_pr__cap_mim_m3_1 l=29 w=29
X14 iref rfg vss_in sky130_fd_pr__res_high_po_0p35 l=20.5
X15 net_125_665_44_21 vcas vss_in sky130_fd_pr__res_high_po_5p73 l=0.51
X16 vcas net_7_575_44_43 vss_in sky130_fd_pr__res_high_po_5p73 l=0.51
C0 rfg xcore_mid 28f
C1 vcas vss_in 41f
C2 drain tap 147f
.ends lna_core

.subckt cgm_bias vdd iref vss
xr1 vdd iref vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends cgm_bias
