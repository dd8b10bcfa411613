fieldpotential-amp input-referred noise, electrode noise excluded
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
.include include/settle_low.sp
.include include/anchor_def.sp
.include include/anchor.sp
.include include/guess.sp
.include include/wells_def.sp
.include include/wells.sp

.param noisy=0
* With the well junctions in, Newton loses the operating point at some corners unless every node has a
* 1e15 Ohm path to ground, which is 1e-15 S against at least 1e-14 S on X at ss_cold.
.option gmin=1e-15 rshunt=1e15

vsup vsrc 0 {vdd}
vsig sig 0 dc 0 ac 1
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.control
op
* a transient fallback leaves X far from its return; refuse it
let x_error = abs(v(xdut.xlna.xp)-v(xdut.xlna.shn)) + abs(v(xdut.xamp.x2p)-v(xdut.xamp.shn))
if x_error > 0.02
  echo "Error: no dc operating point: X and X2 lie $&x_error V from their returns"
end
* dc current that X draws through its anchor: the pair's gate current, the junctions on X and the rshunt share
* It reads the net, not a device, so it holds with the drawn core extracted.
let x_leak_a = l.xanchor1.la#branch
echo "x_leak_a = $&x_leak_a"
noise v(outp,outn) vsig dec 50 10 10k
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
