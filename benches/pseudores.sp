fieldpotential-amp pseudo-resistor with its reset switch: open resistance, settling, and offset from the well leakage
.include ../cells/pseudores.spice
.include include/wells_def.sp

* The currents fall to 1e-17 A at ss_cold, so the tolerances sit far below that. rshunt gives every floating
* node a 1e18 Ohm path to ground, which Newton needs and which moves no figure here by more than 1 %.
.option gmin=1e-18 abstol=1e-18 rshunt=1e18
.param low=0.05 high=0.10

* open, 0.05 V across at the bottom of the 0.05 V to 0.25 V window, where the switch leaks most
vopen_a open_a 0 {low}
vopen_b open_b 0 {high}
xopen open_a open_b 0 0 pseudores

* offset: a floats on its return at mid-window, with the well junctions
vfloat_b float_b 0 0.15
xfloat float_a float_b 0 0 pseudores
xfloat_well float_b 0 pseudores_well
cfloat float_a 0 1p

* settling: the switch closed on 15 pF, about X with its input capacitor and pair, as its return steps 0.1 V
vclose_b close_b 0 pwl(0 0.25 1u 0.25 {1u+2n} 0.15)
vclose settle_drive 0 {vdd}
rclose settle_drive settle_close 1k
xclose close_a close_b settle_close 0 pseudores
cclose close_a 0 15p

.control
* 0.05 V across each way
* Each current is that of the device at a, its junction included. The PSP model adds a fixed 1e-15 S
* between drain and source of every device outside its reported currents, so that term is added here.
* PSP reports the currents of its inner drain, which is the lower terminal of a pmos and the higher of
* an nmos, and those of a pmos with their sign turned.
* A transient fallback leaves the chain's inner nodes outside the span of a and b, so such a run is refused.
set pass = 0
foreach way below above
  if $pass = 1
    alterparam low=0.10
    alterparam high=0.05
    reset
  end
  op
  let lowest = (v(open_a)+v(open_b)-abs(v(open_a)-v(open_b)))/2 - 1m
  let highest = (v(open_a)+v(open_b)+abs(v(open_a)-v(open_b)))/2 + 1m
  let inner = vector(3)
  let inner[0] = v(xopen.n1)
  let inner[1] = v(xopen.n2)
  let inner[2] = v(xopen.n3)
  if vecmin(inner) < lowest or vecmax(inner) > highest
    echo "Error: no dc operating point: the inner nodes leave the span of a and b"
  end
  let total = abs(i(vopen_a))
  let up = v(open_a) ge v(xopen.n1)
  let chain = abs(1e-15*(v(open_a)-v(xopen.n1)) - up*@n.xopen.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xopen.xm1.nsg13_hv_pmos[ide])
  let up = v(open_a) ge v(xopen.stack1)
  let switch = abs(1e-15*(v(open_a)-v(xopen.stack1)) + up*@n.xopen.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xopen.xs1.nsg13_hv_nmos[ise])
  let junction_fa = abs(@n.xopen.xs1.nsg13_hv_nmos[ijd])*1e15
  let r_eff = 0.05/total/1e9
  let r_switch = 0.05/switch/1e9
  let ratio = chain/switch
  echo "a $way b: effective $&r_eff GOhm, switch $&r_switch GOhm, ratio $&ratio, switch junction $&junction_fa fA"
  set r_eff_$way = "$&r_eff"
  set r_switch_$way = "$&r_switch"
  set ratio_$way = "$&ratio"
  set pass = 1
end

* the way with the lower ratio gives the figures
if $ratio_below < $ratio_above
  echo "r_eff_gohm = $r_eff_below"
  echo "r_switch_gohm = $r_switch_below"
  echo "switch_ratio = $ratio_below"
else
  echo "r_eff_gohm = $r_eff_above"
  echo "r_switch_gohm = $r_switch_above"
  echo "switch_ratio = $ratio_above"
end

* dc level of the floating a against its return
let offset = v(float_a)-v(float_b)
let offset_mv = abs(offset)*1e3
echo "a sits $&offset V from its return"
echo "offset_mv = $&offset_mv"

* settling to 1 mV
* Coarser current tolerance for this run alone, whose currents are near a microampere.
option abstol=1e-12
tran 0.2u 700u 0 0.5u
let error = abs(v(close_a)-v(close_b))
meas tran settle_time when error=1m fall=1
let settle_us = (settle_time - 1u)*1e6
echo "settle_us = $&settle_us"
.endc
.end
