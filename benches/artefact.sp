fieldpotential-amp recovery from a stimulation artefact with the settle pulse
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
.include include/settle_artefact.sp
.include include/wells_def.sp
.include include/wells.sp

.option method=gear reltol=1e-4

* biphasic 100 mV artefact, 100 us a phase, on the differential input
vsig sig 0 pwl(0 0 {tartefact} 0 {tartefact+1u} 100m {tartefact+100u} 100m {tartefact+101u} -100m
+ {tartefact+tstim} -100m {tartefact+tstim+1u} 0)
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.save v(outp) v(outn)
.control
tran 0.1u 3m 0 1u
* differential output before the artefact and from 100 us after settle falls
let differential = v(outp)-v(outn)
meas tran before avg differential from=1.0m to=1.5m
meas tran after avg differential from=2.5m to=3.0m
let offset_mv = abs(after - before)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
