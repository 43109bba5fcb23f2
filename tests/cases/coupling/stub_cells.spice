* linear stand-ins for the core and the bias, enough to load both coils
.subckt lna_core rfac deg drain tap iref vdd vss vss_in
rgate rfac deg 30
cgate rfac deg 0.5p
gm    drain deg rfac deg 0.05
rout  drain vdd 2k
c1    drain tap 1p
c2    tap vss 2p
rbias iref vss_in 10k
.ends lna_core

.subckt cgm_bias vdd iref vss
rbias vdd iref 10k
.ends cgm_bias
