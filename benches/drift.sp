fieldpotential-amp drift of the differential output after the settle pulse, no input
.include ../cells/bias.spice
.include ../cells/pseudores.spice
.include ../cells/lna_core.spice
.include ../cells/ota1.spice
.include ../cells/lpf.spice
.include ../cells/ota2.spice
.include ../cells/lna.spice
.include ../cells/amp2.spice
.include ../cells/channel.spice
.include include/supply.sp
.include include/electrode.sp
.include include/load.sp
.include include/power_up.sp
.include include/wells_def.sp
.include include/wells.sp
* nine more copies of every pseudo-resistor, so that the record of five high-pass time constants fits in CI
.if (tenfold == 1)
.include include/anchor_def.sp
.include include/tenfold.sp
.endif
* The copies' anchors matter only in the operating point at the start, where every node is at 0 V. In the
* record 50 mV across 1e15 H for 0.5 s builds 2.5e-17 A, under 1 % of what ten chains carry at 5 mV and
* ff_hot. At 1e21 H the time step collapsed 10 ns into the ramp.
.param anchor_henry=1e15

* Without the logic ripple the time step can grow once the pulse is over.
.param logic_amps=0
.csparam record={record}
.option method=gear reltol=1e-4 gmin=1e-15
vsig sig 0 0
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.save v(outp) v(outn) v(xdut.xlna.xp) v(xdut.xlna.xn) v(xdut.xlna.tp) v(xdut.xlna.tn) v(xdut.xlna.shp) v(xdut.xlna.shn)
+ v(xdut.s1p) v(xdut.s1n) v(xdut.xamp.x2p) v(xdut.xamp.x2n) v(xdut.xlna.tail)
.control
set wr_singlescale
set wr_vecnames
tran 2u $&record 0 20u
let differential = v(outp)-v(outn)
* from 1 ms after the pulse to the end of the record
meas tran start find differential at=1.71m
let stop = differential[length(differential)-1]
let drift_mv = abs(stop - start)*1e3
echo "drift_mv = $&drift_mv"
let tdiff = v(xdut.xlna.tp)-v(xdut.xlna.tn)
let xdiff = v(xdut.xlna.xp)-v(xdut.xlna.xn)
let s1diff = v(xdut.s1p)-v(xdut.s1n)
let x2diff = v(xdut.xamp.x2p)-v(xdut.xamp.x2n)
let xcm = (v(xdut.xlna.xp)+v(xdut.xlna.xn))/2
let tcm = (v(xdut.xlna.tp)+v(xdut.xlna.tn))/2
wrdata drift.dat differential tdiff xdiff s1diff x2diff xcm tcm v(xdut.xlna.tail)
.endc
.end
