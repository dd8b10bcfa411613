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
.include include/guess_shift.sp
.include include/wells_def.sp
.include include/wells.sp

.param noisy=0
* With the well junctions in, Newton loses the operating point at some corners unless every node has a
* 1e15 Ohm path to ground, which is 1e-15 S against at least 1e-14 S on X at ss_cold.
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
* dc current that the devices on X draw at its return
* The anchor's branch current cannot serve: the 55 mOhm plate resistors of the kit's mim capacitors on X
* leave it about a picoampere of rounding. PSP reports the currents of its inner drain, which is the lower
* terminal of a pmos and the higher of an nmos, and those of a pmos with their sign turned, and the fixed
* 1e-15 S of each device is added. The pair's hv gate draws no current in the kit's model.
let up = v(xdut.xlna.xp) ge v(xdut.xlna.xrxp.n1)
let chain = 1e-15*(v(xdut.xlna.xp)-v(xdut.xlna.xrxp.n1)) - up*@n.xdut.xlna.xrxp.xm1.nsg13_hv_pmos[ise]
+ - (1-up)*@n.xdut.xlna.xrxp.xm1.nsg13_hv_pmos[ide]
let up = v(xdut.xlna.xp) ge v(xdut.xlna.xrxp.stack1)
let switch = 1e-15*(v(xdut.xlna.xp)-v(xdut.xlna.xrxp.stack1)) + up*@n.xdut.xlna.xrxp.xs1.nsg13_hv_nmos[ide]
+ + (1-up)*@n.xdut.xlna.xrxp.xs1.nsg13_hv_nmos[ise]
let x_leak_a = chain + switch
echo "x_leak_a = $&x_leak_a"
noise v(outp,outn) vsig dec 50 10 10k
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
