* The cells of bench sparam
* lna_core
.subckt cascode_core rfg deg drain tap vcas vss_in vss
.ends cascode_core
