* dc anchors on every teraohm node of the channel instance xdut (anchor_def.sp)
xanchor1 xdut.xlna.xp xdut.xlna.shn xdut.xlna.xrxp.n1 xdut.xlna.xrxp.mid xdut.xlna.xrxp.n2 xdut.xlna.xrxp.stack anchor
xanchor2 xdut.xlna.tp xdut.xlna.shn xdut.xlna.xrtp.n1 xdut.xlna.xrtp.mid xdut.xlna.xrtp.n2 xdut.xlna.xrtp.stack anchor
xanchor3 xdut.xlna.xn xdut.xlna.shp xdut.xlna.xrxn.n1 xdut.xlna.xrxn.mid xdut.xlna.xrxn.n2 xdut.xlna.xrxn.stack anchor
xanchor4 xdut.xlna.tn xdut.xlna.shp xdut.xlna.xrtn.n1 xdut.xlna.xrtn.mid xdut.xlna.xrtn.n2 xdut.xlna.xrtn.stack anchor
xanchor5 xdut.xamp.x2p xdut.xamp.shn xdut.xamp.xrp.n1 xdut.xamp.xrp.mid xdut.xamp.xrp.n2 xdut.xamp.xrp.stack anchor
xanchor6 xdut.xamp.x2n xdut.xamp.shp xdut.xamp.xrn.n1 xdut.xamp.xrn.mid xdut.xamp.xrn.n2 xdut.xamp.xrn.stack anchor
