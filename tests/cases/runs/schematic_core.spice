* schematic-style cascode_core: M1 and M2 each one instance of 320 fingers
.subckt cascode_core rfg deg drain tap vcas vss_in vss
xm1 mid rfg deg vss_in sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=320 ad=69.6 as=78.3 pd=572.8 ps=644.4
xm2 drain vcas mid vss_in sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=320 ad=69.6 as=78.3 pd=572.8 ps=644.4
xcba vss_in vcas_a vss_in vss_in sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60 ad=43.5 as=44.225 pd=317.4 ps=322.69
xcbb vss_in vcas_b vss_in vss_in sky130_fd_pr__nfet_01v8 w=300 l=1 nf=60 ad=43.5 as=44.225 pd=317.4 ps=322.69
xrcba vcas vcas_a vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcbb vcas_b vcas vss_in sky130_fd_pr__res_high_po w=5.73 l=0.51
xc1a drain tap sky130_fd_pr__cap_mim_m3_1 w=22.67 l=22.67
.ends cascode_core
