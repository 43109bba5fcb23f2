* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core rfac deg drain tap iref vdd vss vss_in
.ends lna_core
