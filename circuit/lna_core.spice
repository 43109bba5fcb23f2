* ----------------------------------------------------------------------------
* lna_core.spice : drawn core, cascode with its bias and bypass
* ----------------------------------------------------------------------------

.subckt lna_core rfac deg drain tap iref vdd vss

xcore    rfg deg drain tap vcas vss cascode_core
xreplica iref rfac rfg vcas vss     replica_bias
xcascode vdd vcas vss               cascode_bias

.ends lna_core
