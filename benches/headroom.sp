fieldpotential-amp headroom of every current source and cascode in ota1, ota2, bias and lpf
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

.option gmin=1e-15 rshunt=1e15 itl1=50
* Newton gives up after 50 iterations and steps gmin at once: with 2000 it spent about 35 s an operating point.

vsup vsrc 0 {vdd}
vsig sig 0 0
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

* PSP gives vds and vdss of a PMOS as source to drain, so one margin serves both types.
* Of a series stack only the segment at the drain end (lettered a) saturates, so it stands for the stack.
let headroom_mv = 1e6
set headroom_device = none

* nmos current sources and cascodes
foreach device xbias.xm1c xbias.xm1a xbias.xm2c xbias.xm2a
+ xlna.xota.xmfpa xlna.xota.xmfna xlna.xota.xmkpa xlna.xota.xmkna xlna.xota.xmcp xlna.xota.xmcn
+ xlna.xota.xmnc xlna.xota.xmsa xlna.xota.xmlkp xlna.xota.xmlkn
+ xlpf.xmcturn xlpf.xmturna
+ xamp.xota.xmcpna xamp.xota.xmsinkpa xamp.xota.xmsinkna
+ xamp.xota.xmcasnp xamp.xota.xmcasnn xamp.xota.xmrefsa xamp.xota.xmcmtpa xamp.xota.xmcmtna
+ xamp.xota.xmshsp xamp.xota.xmshsn
  let margin_mv = 1e3*(@n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss])
  echo "margin $device $&margin_mv mV"
  if margin_mv < headroom_mv
    let headroom_mv = margin_mv
    set headroom_device = $device
  end
end

* pmos current sources and cascodes
foreach device xlna.xota.xmt xlna.xota.xmsp1 xlna.xota.xmsn1 xlna.xota.xmqp xlna.xota.xmqn
+ xlna.xota.xmta xlna.xota.xmtb xlna.xota.xmpn1 xlna.xota.xmpk xlna.xota.xmpa xlna.xota.xmpb
+ xlna.xota.xmupa xlna.xota.xmupn
+ xlpf.xmsrcpa xlpf.xmsrcna
+ xamp.xota.xmbpa xamp.xota.xmcnpa xamp.xota.xmrefpa xamp.xota.xmtaila xamp.xota.xmcaspp xamp.xota.xmcaspn
+ xamp.xota.xmtoppa xamp.xota.xmtopna xamp.xota.xmcmp xamp.xota.xmcmn xamp.xota.xmpwa
  let margin_mv = 1e3*(@n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss])
  echo "margin $device $&margin_mv mV"
  if margin_mv < headroom_mv
    let headroom_mv = margin_mv
    set headroom_device = $device
  end
end

echo "smallest headroom in xdut.$headroom_device"
echo "headroom_mv = $&headroom_mv"

.endc
.end
