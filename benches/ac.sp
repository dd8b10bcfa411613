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
.include include/guess_shift.sp
.include include/wells_def.sp
.include include/wells.sp

* the corner lies as low as 0.06 mHz at ss_cold, where 1e15 H anchors would be only 4e11 Ohm
.param anchor_henry=1e21

* the pseudo-resistors are 3e12 Ohm at ff_hot and near 1e15 Ohm at ss_cold, and the corners move by less
* than 0.1 % with gmin at 1e-18
* With the well junctions in, Newton loses the operating point at some corners unless every node has a
* 1e15 Ohm path to ground. That path only adds to each chain's conductance, so it can raise a corner, never hide one.
.option gmin=1e-15 rshunt=1e15 itl1=50
* Newton gives up after 50 iterations and steps gmin at once: with 2000 it spent about 35 s an operating point.

vsup vsrc 0 {vdd}
vsig sig 0 dc 0 ac 1
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.control
op
* output common mode
* The anchors hold X on its return in any state of the loops, so the state is judged at the outputs. A
* transient fallback or a common-mode loop settled in a wrong state moves them out of the port's window.
let outcm_v = (v(outp)+v(outn))/2
echo "outcm_v = $&outcm_v"
if outcm_v < 0.45 or outcm_v > 0.55
  echo "Error: no dc operating point in the normal state: output common mode $&outcm_v V"
end

* from below the lowest corner, 0.06 mHz at ss_cold
ac dec 20 1e-6 1meg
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

* stage 2 alone, lpf output to the sampling capacitors
let stage2_db = db(v(outp)-v(outn)) - db(v(xdut.fp)-v(xdut.fn))
meas ac stage2_gain_db find stage2_db at=1k
let stage2_edge = stage2_gain_db - 3
if stage2_db[0] > stage2_edge
  let fhp2_hz = real(frequency[0])
  echo "note: fhp2_hz is an upper bound"
  echo "fhp2_hz = $&fhp2_hz"
else
  meas ac fhp2_hz when stage2_db=$&stage2_edge rise=1
end
.endc
.end
