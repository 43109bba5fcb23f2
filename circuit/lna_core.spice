* ----------------------------------------------------------------------------
* lna_core.spice : drawn core, cascode with its bias and bypass
* ----------------------------------------------------------------------------

.subckt lna_core rfac deg drain tap iref vdd vss

xcore    rfg deg drain tap vcas vss cascode_core
xreplica iref rfac rfg vcas vss     replica_bias
xcascode vdd vcas vss               cascode_bias

* estimated wiring
* Schematic only: the extraction replaces these once the core is drawn.
cwire_rfg   rfg   vss 20f
cwire_deg   deg   vss 30f
cwire_drain drain vss 30f
cwire_tap   tap   vss 20f

.ends lna_core
