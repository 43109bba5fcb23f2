* ----------------------------------------------------------------------------
* lna_core.spice : drawn core, cascode with its bias and bypass
* ----------------------------------------------------------------------------

* vss_in returns the input stage (Ls, the transistor rings and the
* substrate) and vss the tank (C2, Cret and the snubber). They meet only
* outside the core.
.subckt lna_core rfac deg drain tap iref vdd vss vss_in

xcore    rfg deg drain tap vcas vss_in vss cascode_core
xreplica iref rfac rfg vcas vss_in     replica_bias
xcascode vdd vcas vss_in vss           cascode_bias

.ends lna_core
