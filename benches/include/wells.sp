* n-well junctions on the channel instance xdut (wells_def.sp)
xwells1 xdut.xlna.xrxp.n1 xdut.xlna.xrxp.n2 0 pseudores_wells
xwells2 xdut.xlna.xrtp.n1 xdut.xlna.xrtp.n2 0 pseudores_wells
xwells3 xdut.xlna.xrxn.n1 xdut.xlna.xrxn.n2 0 pseudores_wells
xwells4 xdut.xlna.xrtn.n1 xdut.xlna.xrtn.n2 0 pseudores_wells
xwells5 xdut.xamp.xrp.n1 xdut.xamp.xrp.n2 0 pseudores_wells
xwells6 xdut.xamp.xrn.n1 xdut.xamp.xrn.n2 0 pseudores_wells
xwells7 xdut.xlna.tail 0 lna_pair_well
xwells8 xdut.xamp.xota.tail 0 ota2_pair_well
