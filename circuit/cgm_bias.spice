* ----------------------------------------------------------------------------
* cgm_bias.spice : constant-gm reference with start-up
* ----------------------------------------------------------------------------

.subckt cgm_bias vdd iref vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* K = 4 pair
xm1     drain1  nbias vss     vss sky130_fd_pr__nfet_01v8 w=15   l=0.5  nf=3  ad=2.9    as=2.9    pd=21.16 ps=21.16   $ 56 uA at the input device's W/L density, L = 0.5 for matching
xm2a    drain2  nbias source2 vss sky130_fd_pr__nfet_01v8 w=15   l=0.5  nf=3  ad=2.9    as=2.9    pd=21.16 ps=21.16   $ unit of xm1, 1 of 4
xm2b    drain2  nbias source2 vss sky130_fd_pr__nfet_01v8 w=15   l=0.5  nf=3  ad=2.9    as=2.9    pd=21.16 ps=21.16   $ unit of xm1, 2 of 4
xm2c    drain2  nbias source2 vss sky130_fd_pr__nfet_01v8 w=15   l=0.5  nf=3  ad=2.9    as=2.9    pd=21.16 ps=21.16   $ unit of xm1, 3 of 4
xm2d    drain2  nbias source2 vss sky130_fd_pr__nfet_01v8 w=15   l=0.5  nf=3  ad=2.9    as=2.9    pd=21.16 ps=21.16   $ unit of xm1, 4 of 4
xrset   source2 vss   vss         sky130_fd_pr__res_high_po w=2.85 l=9.5                                            $ l trimmed for 280 uA, wide for a small head

* Both drains of the pair are held by cascodes, so that Iref does not follow
* vdd through the pair's output conductance.
xmc1    nbias   vcas  drain1  vss sky130_fd_pr__nfet_01v8 w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ long for gain, weak inversion
xmc2a   pbias   vcas  drain2  vss sky130_fd_pr__nfet_01v8 w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ copy of xmc1, 1 of 4
xmc2b   pbias   vcas  drain2  vss sky130_fd_pr__nfet_01v8 w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ copy of xmc1, 2 of 4
xmc2c   pbias   vcas  drain2  vss sky130_fd_pr__nfet_01v8 w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ copy of xmc1, 3 of 4
xmc2d   pbias   vcas  drain2  vss sky130_fd_pr__nfet_01v8 w=10   l=1    nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ copy of xmc1, 4 of 4

* PMOS mirror
xmp1    nbias   pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ W/L = 100 keeps Vsg near Vth
xmp2    pbias   pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ L = 2 for output resistance

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

xmcasp  vcas    pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=20   l=2    nf=2  ad=2.9    as=5.8    pd=20.58 ps=41.16  $ 1/10 of a mirror unit, 5.6 uA
xmcasn  vcas    vcas  casfoot vss sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ density of xmc1, tracks its Vgs
xrcas   casfoot vss   vss         sky130_fd_pr__res_high_po w=0.69 l=60                                             $ 0.15 V of drain room for the pair

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

xmo1    iref    pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ mirror unit, 1 of 5 for 280 uA
xmo2    iref    pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ mirror unit, 2 of 5
xmo3    iref    pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ mirror unit, 3 of 5
xmo4    iref    pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ mirror unit, 4 of 5
xmo5    iref    pbias vdd     vdd sky130_fd_pr__pfet_01v8 w=200  l=2    nf=20 ad=29     as=31.9   pd=205.8 ps=226.38 $ mirror unit, 5 of 5

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The pull-up is four L = 10 devices in series, because the kit's ss models
* reject a single W = 0.42 pfet of L = 20 (negative Pclm).
xmpull1 pull1   vss   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, 0.15 to 0.5 uA standing
xmpull2 pull2   vss   pull1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, 0.15 to 0.5 uA standing
xmpull3 pull3   vss   pull2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, 0.15 to 0.5 uA standing
xmpull4 kick    vss   pull3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, 0.15 to 0.5 uA standing

* The sense device watches vcas rather than nbias. With the cascodes off,
* nbias floats up through xmp1 and would hold the kick off in a dead loop.
xmsense kick    vcas  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ trips at 0.55 to 0.7 V, under a live vcas
xmkick  pbias   kick  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ kick of 20 to 75 uA into the mirror

.ends cgm_bias
