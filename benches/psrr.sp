fieldpotential-amp input-referred PSRR at 1 kHz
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
.include include/wells_def.sp
.include include/wells.sp

.param acin=1 acsupply=0
* Newton needs every node to have a path to ground once the well junctions are in. With mismatch, 1e15 Ohm
* and a gmin of 1e-15 S it found no operating point for samples 3, 8 and 28 of 30 at tt, and with 1e13 Ohm and
* 1e-13 S for samples 6, 16 and 19; all six find it at 1e11 Ohm and 1e-12 S. The figures here are taken at
* 50 Hz and above, where 1e-11 S is 0.3 % of what the X capacitors carry, and a conductance added alike on
* both sides leaves the difference of the chains that converts common mode. Newton gives up after 50
* iterations and steps gmin at once: with 2000 it spent about 35 s an operating point.
.option gmin=1e-12 rshunt=1e11 itl1=50
* Newton's first guess: include/guess.sp, and the outputs in place of include/guess_shift.sp, whose guess
* stalled Newton on three samples.
.include include/guess.sp
.nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.s1p)=0.45 v(xdut.s1n)=0.45

vsup vsrc 0 dc {vdd} ac {acsupply}
vsig sig 0 dc 0 ac {acin}
xdut inp inn outp outn iref ilpf settle vddc 0 channel

.control
* input, then supply, to the differential output
op
* output common mode
* The anchors hold X on its return in any state of the loops, so the state is judged at the outputs. A
* transient fallback or a common-mode loop settled in a wrong state moves them out of the port's window.
let outcm_v = (v(outp)+v(outn))/2
echo "outcm_v = $&outcm_v"
if outcm_v < 0.45 or outcm_v > 0.55
  echo "Error: no dc operating point in the normal state: output common mode $&outcm_v V"
end
ac lin 1 1k 1k
let signal_gain = mag(v(outp)-v(outn))
* the drive changed in place, so that the circuit is not read again
alter @vsig[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 1k 1k
let supply_gain = mag(v(outp)-v(outn))
let psrr_db = 20*log10(ac1.signal_gain/supply_gain)
echo "psrr_db = $&psrr_db"
.endc
.end
