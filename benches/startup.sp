fieldpotential-amp start-up from the supply ramp with the settle pulse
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
.include include/anchor_def.sp
.include include/anchor.sp
.include include/wells_def.sp
.include include/wells.sp

* A first guess for the returns would also steer the transient's first point, which then stalls at ss_hot, so
* this deck gives every node 1e15 Ohm to ground instead (1e-15 S against at least 1e-14 S on X).
.option method=gear reltol=1e-4 rshunt=1e15
* The nodes between ota1's two level-shift followers and its common-mode control node get a guess all the
* same: without them Newton found no operating point at ss_cold and ff_hot.
.nodeset v(xdut.xlna.xota.upp)=0.75 v(xdut.xlna.xota.upn)=0.75 v(xdut.xlna.xota.vcf)=0.4
vsig sig 0 0
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.save i(vmeas) v(outp) v(outn) v(xdut.s1p) v(xdut.s1n) v(xdut.xlna.xp) v(xdut.xlna.xn) v(xdut.xamp.x2p) v(xdut.xamp.x2n)
.control
set wr_singlescale
set wr_vecnames

* operating point of this corner, from the dc values of the sources; the anchors stay open in the transient
op
let supply = i(vmeas)
let outcm = (v(outp)+v(outn))/2
let xcm = (v(xdut.xlna.xp)+v(xdut.xlna.xn))/2
let x2cm = (v(xdut.xamp.x2p)+v(xdut.xamp.x2n))/2
set supply_op = "$&supply"
set outcm_op = "$&outcm"
set xcm_op = "$&xcm"
set x2cm_op = "$&x2cm"
echo "op_supply_a = $supply_op"
echo "op_outcm_v = $outcm_op"
echo "op_xcm_v = $xcm_op"
echo "op_x2cm_v = $x2cm_op"
let s1cm = (v(xdut.s1p)+v(xdut.s1n))/2
set s1cm_op = "$&s1cm"

tran 0.1u 1.5m 0 1u

* stage-1 output common mode at the end of the run against the operating point
* A common-mode loop that starts into a wrong state shows here even where the gain still looks right.
let s1cm = (v(xdut.s1p)+v(xdut.s1n))/2
meas tran s1cm_end avg s1cm from=1.4m to=1.5m
let lna_cm_error_mv = abs(s1cm_end - $s1cm_op)*1e3
echo "lna_cm_error_mv = $&lna_cm_error_mv"

let supply = i(vmeas)
let outcm = (v(outp)+v(outn))/2
let xcm = (v(xdut.xlna.xp)+v(xdut.xlna.xn))/2
let x2cm = (v(xdut.xamp.x2p)+v(xdut.xamp.x2n))/2
let supply_ref = 0*time + $supply_op
let outcm_ref = 0*time + $outcm_op
let xcm_ref = 0*time + $xcm_op
let x2cm_ref = 0*time + $x2cm_op
wrdata startup.dat supply supply_ref outcm outcm_ref xcm xcm_ref x2cm x2cm_ref
.endc
.end
