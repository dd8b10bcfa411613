fieldpotential-amp THD of a 2 mVpp, 1 kHz differential input, last 4 cycles of 6 ms from power-up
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

* the tone starts 1 ms in, after the settle pulse, so that no sample of it is held on X
vsig sig 0 dc 0 sin(0 1m 1k 1m)
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 1u 6m 0 2u
wrdata thd.dat v(outp) v(outn)
.endc
.end
