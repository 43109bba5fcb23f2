Replica mirror stress bench
* ----------------------------------------------------------------------------
* stress.sp : replica mirror ratio with diffusion stress terms
* ----------------------------------------------------------------------------

* island geometry, um
* sa, sb and sd are those of the kit generator's 16-finger island of 1.5 um
* fingers as the core's layout draws it: outer gate edge to diffusion end,
* and poly to poly between fingers. Every island is drawn alike.
.param island_sa=0.31 island_sb=0.31 island_sd=0.33
.param iref=250u vmid=0.6

* main device
* Twenty islands, one instance each. A single nf=320 instance would put 318
* of its fingers far from any diffusion end, which the stress terms read as
* another device. The kit's model leaves its stress terms out when sa, sb
* or sd is zero.
.subckt main_device d g s b sa=0 sb=0 sd=0
x1  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x2  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x3  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x4  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x5  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x6  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x7  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x8  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x9  d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x10 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x11 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x12 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x13 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x14 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x15 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x16 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x17 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x18 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x19 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
x20 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22 sa={sa} sb={sb} sd={sd}
.ends main_device

* ----------------------------------------------------------------------------
* Mirror with stress terms
* ----------------------------------------------------------------------------

iref_with   0 diode_with {iref}
vrep_with   diode_with gate_with dc 0
xmr1_with   gate_with gate_with 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
+ sa={island_sa} sb={island_sb} sd={island_sd}
xm1_with    drain_with gate_with 0 0 main_device sa={island_sa} sb={island_sb} sd={island_sd}
vmid_with   drain_with 0 dc {vmid}

* ----------------------------------------------------------------------------
* Mirror without them
* ----------------------------------------------------------------------------

iref_without  0 diode_without {iref}
vrep_without  diode_without gate_without dc 0
xmr1_without  gate_without gate_without 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xm1_without   drain_without gate_without 0 0 main_device
vmid_without  drain_without 0 dc {vmid}

.control
set num_threads=1
op
let ratio_with = -i(vmid_with) / i(vrep_with)
let ratio_without = -i(vmid_without) / i(vrep_without)
let mirror_error_pct = 100 * abs(ratio_with / ratio_without - 1)
print ratio_with ratio_without mirror_error_pct
.endc

.end
