fieldpotential-amp supply power, idle after power-up and the settle pulse, with the logic ripple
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

.option method=gear reltol=1e-4

vsig sig 0 0
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.save i(vmeas) v(vsrc)
.control
* whole ripple periods, 300 us after the settle pulse
tran 0.1u 1.1m 0 1u
meas tran supply_a avg i(vmeas) from=1.0m to=1.1m
meas tran supply_v avg v(vsrc) from=1.0m to=1.1m
let power_uw = supply_a*supply_v*1e6
echo "power_uw = $&power_uw"
.endc
.end
