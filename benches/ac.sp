fieldpotential-amp ac response, electrode to the sampling capacitors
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

* the pseudo-resistors are near 1e12 Ohm, so gmin must sit well below their conductance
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
ac dec 20 0.01 1meg
let response_db = db(v(outp)-v(outn))
meas ac gain_db find response_db at=1k
let edge = gain_db - 3
if response_db[0] > edge
  * within 3 dB at the lowest frequency: the corner lies below it, and its frequency is given as a bound
  let hpf_hz = real(frequency[0])
  echo "note: hpf_hz is an upper bound"
  echo "hpf_hz = $&hpf_hz"
else
  meas ac hpf_hz when response_db=$&edge rise=1
end
meas ac lpf_hz when response_db=$&edge fall=last

* stage 1 alone, electrode to its output
let stage1_db = db(v(xdut.s1p)-v(xdut.s1n))
meas ac stage1_gain_db find stage1_db at=1k
let stage1_edge = stage1_gain_db - 3
if stage1_db[0] > stage1_edge
  let fhp1_hz = real(frequency[0])
  echo "note: fhp1_hz is an upper bound"
  echo "fhp1_hz = $&fhp1_hz"
else
  meas ac fhp1_hz when stage1_db=$&stage1_edge rise=1
end
.endc
.end
