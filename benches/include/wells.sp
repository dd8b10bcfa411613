* n-well junctions on the channel instance xdut (wells_def.sp)
* pseudo-resistors xrxp, xrtp, xrxn, xrtn, xrp and xrn, each a 2.6 um x 44 um well on its return
xwells1 xdut.xlna.shn 0 pseudores_well
xwells2 xdut.xlna.shn 0 pseudores_well
xwells3 xdut.xlna.shp 0 pseudores_well
xwells4 xdut.xlna.shp 0 pseudores_well
xwells5 xdut.xamp.shn 0 pseudores_well
xwells6 xdut.xamp.shp 0 pseudores_well

* input pairs on their tails: lna_core 253.36 um x 39.36 um (as drawn), ota2 12.1 um x 70 um
xwells7 xdut.xlna.tail 0 lna_pair_well
xwells8 xdut.xamp.xota.tail 0 ota2_pair_well
