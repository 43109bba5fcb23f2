Source sweep run without the kit's start-up file
================================================

The first source-impedance sweep ran ngspice without the kit's start-up
file, so ngbehavior=hsa was not set and the multi-finger devices were read
with another meaning of nf and w. Its IIP3 at 50 + j0 read +1.8 dBm against
-0.5 dBm from the twotone bench, which a 1 ps, reltol 1e-6 run of that bench
confirmed (-0.52 dBm). The sweep now gives ngspice the kit's start-up file
for every point.
