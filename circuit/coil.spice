* ----------------------------------------------------------------------------
* coil.spice : lumped on-chip coil, fixed Q at the band centre
* ----------------------------------------------------------------------------

* The series resistance is the coil's only loss and its only noise source.
* It is held at its 2.44 GHz value, so Q falls below the band and rises above.
.subckt coil a b l=1n q=8 f0=2.44e9
lcoil a mid {l}
rloss mid b {6.283185307*f0*l/q}
.ends coil
