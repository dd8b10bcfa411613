fieldpotential-amp settled levels of X, T and X2, where the currents into each node balance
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
.include include/guess.sp
.include include/guess_shift.sp
.include include/wells_def.sp
.include include/wells.sp

* Every node gets 1e18 Ohm to ground for Newton, which moves the levels by under 0.1 mV at tt. The inner
* nodes of the chains and switches then carry 2e-19 A a node at 0.2 V, against the 1e-15 S that the model
* puts across each device.
* Newton gives up after 50 iterations and steps gmin at once, as in the ac bench. At ss_cold the sweep's first
* point finds no solution with 50 or with the header's 2000 since the level shift was resized (signoff/pending).
.option gmin=1e-18 abstol=1e-18 rshunt=1e18 itl1=50

vsup vsrc 0 {vdd}
vsig sig 0 0
xdut inp inn outp outn iref ilpf settle vddc 0 channel

* probes in place of the anchors
* Each holds its node at its return plus the common sweep plus its own trim. The chain and switch inner
* nodes float.
.param trim_xp=0 trim_xn=0 trim_tp=0 trim_tn=0 trim_x2p=0 trim_x2n=0
vsweep sweep 0 0
vtrim_xp sweep_xp sweep {trim_xp}
vtrim_xn sweep_xn sweep {trim_xn}
vtrim_tp sweep_tp sweep {trim_tp}
vtrim_tn sweep_tn sweep {trim_tn}
vtrim_x2p sweep_x2p sweep {trim_x2p}
vtrim_x2n sweep_x2n sweep {trim_x2n}
eprobe_xp xdut.xlna.xp xdut.xlna.shn sweep_xp 0 1
eprobe_xn xdut.xlna.xn xdut.xlna.shp sweep_xn 0 1
eprobe_tp xdut.xlna.tp xdut.xlna.shn sweep_tp 0 1
eprobe_tn xdut.xlna.tn xdut.xlna.shp sweep_tn 0 1
eprobe_x2p xdut.xamp.x2p xdut.xamp.shn sweep_x2p 0 1
eprobe_x2n xdut.xamp.x2n xdut.xamp.shp sweep_x2n 0 1


.control
set nodes = ( xp xn tp tn x2p x2n )
save all
+ @n.xdut.xlna.xrxp.xm1.nsg13_hv_pmos[ide] @n.xdut.xlna.xrxp.xm1.nsg13_hv_pmos[ise]
+ @n.xdut.xlna.xrxp.xs1.nsg13_hv_nmos[ide] @n.xdut.xlna.xrxp.xs1.nsg13_hv_nmos[ise]
+ @n.xdut.xlna.xrxn.xm1.nsg13_hv_pmos[ide] @n.xdut.xlna.xrxn.xm1.nsg13_hv_pmos[ise]
+ @n.xdut.xlna.xrxn.xs1.nsg13_hv_nmos[ide] @n.xdut.xlna.xrxn.xs1.nsg13_hv_nmos[ise]
+ @n.xdut.xlna.xrtp.xm1.nsg13_hv_pmos[ide] @n.xdut.xlna.xrtp.xm1.nsg13_hv_pmos[ise]
+ @n.xdut.xlna.xrtp.xs1.nsg13_hv_nmos[ide] @n.xdut.xlna.xrtp.xs1.nsg13_hv_nmos[ise]
+ @n.xdut.xlna.xrtn.xm1.nsg13_hv_pmos[ide] @n.xdut.xlna.xrtn.xm1.nsg13_hv_pmos[ise]
+ @n.xdut.xlna.xrtn.xs1.nsg13_hv_nmos[ide] @n.xdut.xlna.xrtn.xs1.nsg13_hv_nmos[ise]
+ @n.xdut.xamp.xrp.xm1.nsg13_hv_pmos[ide] @n.xdut.xamp.xrp.xm1.nsg13_hv_pmos[ise]
+ @n.xdut.xamp.xrp.xs1.nsg13_hv_nmos[ide] @n.xdut.xamp.xrp.xs1.nsg13_hv_nmos[ise]
+ @n.xdut.xamp.xrn.xm1.nsg13_hv_pmos[ide] @n.xdut.xamp.xrn.xm1.nsg13_hv_pmos[ise]
+ @n.xdut.xamp.xrn.xs1.nsg13_hv_nmos[ide] @n.xdut.xamp.xrn.xs1.nsg13_hv_nmos[ise]
+ @n.xdut.xamp.xota.xminp.nsg13_hv_pmos[ige] @n.xdut.xamp.xota.xminn.nsg13_hv_pmos[ige]

* first every node at once, from its return to 150 mV below, then each at its own level
* The sweep starts where the operating point of the other benches lies; from 30 mV above or 150 mV below
* the return, Newton found no first point at tt or at ss_hot. A node that settles above its return
* therefore finds no level here, and the bench says so.
set pass = 0
repeat 2
  if $pass = 0
    dc vsweep 0 -0.15 -1m
  else
    reset
    op
  end

  * current out of each node into its devices
  * A probe's own branch current cannot serve: the 55 mOhm plate resistors of the kit's mim capacitors
  * on X and T leave it about a picoampere of rounding. So the sum is taken over the devices, each at
  * its terminal on the node, with the model's fixed 1e-15 S added. PSP reports the currents of its
  * inner drain, which is the lower terminal of a pmos and the higher of an nmos, and those of a pmos
  * with their sign turned. The gate current of the stage-2 pair is added by name. The stage-1 pair is
  * the same hv pmos, whose gate current the kit's model leaves out, and its extracted instances have
  * no fixed names.
  let up = v(xdut.xlna.xp) ge v(xdut.xlna.xrxp.n1)
  let chain = 1e-15*(v(xdut.xlna.xp)-v(xdut.xlna.xrxp.n1)) - up*@n.xdut.xlna.xrxp.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xdut.xlna.xrxp.xm1.nsg13_hv_pmos[ide]
  let up = v(xdut.xlna.xp) ge v(xdut.xlna.xrxp.stack1)
  let switch = 1e-15*(v(xdut.xlna.xp)-v(xdut.xlna.xrxp.stack1)) + up*@n.xdut.xlna.xrxp.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xdut.xlna.xrxp.xs1.nsg13_hv_nmos[ise]
  let current_xp = chain + switch
  let up = v(xdut.xlna.xn) ge v(xdut.xlna.xrxn.n1)
  let chain = 1e-15*(v(xdut.xlna.xn)-v(xdut.xlna.xrxn.n1)) - up*@n.xdut.xlna.xrxn.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xdut.xlna.xrxn.xm1.nsg13_hv_pmos[ide]
  let up = v(xdut.xlna.xn) ge v(xdut.xlna.xrxn.stack1)
  let switch = 1e-15*(v(xdut.xlna.xn)-v(xdut.xlna.xrxn.stack1)) + up*@n.xdut.xlna.xrxn.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xdut.xlna.xrxn.xs1.nsg13_hv_nmos[ise]
  let current_xn = chain + switch
  let up = v(xdut.xlna.tp) ge v(xdut.xlna.xrtp.n1)
  let chain = 1e-15*(v(xdut.xlna.tp)-v(xdut.xlna.xrtp.n1)) - up*@n.xdut.xlna.xrtp.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xdut.xlna.xrtp.xm1.nsg13_hv_pmos[ide]
  let up = v(xdut.xlna.tp) ge v(xdut.xlna.xrtp.stack1)
  let switch = 1e-15*(v(xdut.xlna.tp)-v(xdut.xlna.xrtp.stack1)) + up*@n.xdut.xlna.xrtp.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xdut.xlna.xrtp.xs1.nsg13_hv_nmos[ise]
  let current_tp = chain + switch
  let up = v(xdut.xlna.tn) ge v(xdut.xlna.xrtn.n1)
  let chain = 1e-15*(v(xdut.xlna.tn)-v(xdut.xlna.xrtn.n1)) - up*@n.xdut.xlna.xrtn.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xdut.xlna.xrtn.xm1.nsg13_hv_pmos[ide]
  let up = v(xdut.xlna.tn) ge v(xdut.xlna.xrtn.stack1)
  let switch = 1e-15*(v(xdut.xlna.tn)-v(xdut.xlna.xrtn.stack1)) + up*@n.xdut.xlna.xrtn.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xdut.xlna.xrtn.xs1.nsg13_hv_nmos[ise]
  let current_tn = chain + switch
  let up = v(xdut.xamp.x2p) ge v(xdut.xamp.xrp.n1)
  let chain = 1e-15*(v(xdut.xamp.x2p)-v(xdut.xamp.xrp.n1)) - up*@n.xdut.xamp.xrp.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xdut.xamp.xrp.xm1.nsg13_hv_pmos[ide]
  let up = v(xdut.xamp.x2p) ge v(xdut.xamp.xrp.stack1)
  let switch = 1e-15*(v(xdut.xamp.x2p)-v(xdut.xamp.xrp.stack1)) + up*@n.xdut.xamp.xrp.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xdut.xamp.xrp.xs1.nsg13_hv_nmos[ise]
  let current_x2p = chain + switch + @n.xdut.xamp.xota.xminp.nsg13_hv_pmos[ige]
  let up = v(xdut.xamp.x2n) ge v(xdut.xamp.xrn.n1)
  let chain = 1e-15*(v(xdut.xamp.x2n)-v(xdut.xamp.xrn.n1)) - up*@n.xdut.xamp.xrn.xm1.nsg13_hv_pmos[ise] - (1-up)*@n.xdut.xamp.xrn.xm1.nsg13_hv_pmos[ide]
  let up = v(xdut.xamp.x2n) ge v(xdut.xamp.xrn.stack1)
  let switch = 1e-15*(v(xdut.xamp.x2n)-v(xdut.xamp.xrn.stack1)) + up*@n.xdut.xamp.xrn.xs1.nsg13_hv_nmos[ide] + (1-up)*@n.xdut.xamp.xrn.xs1.nsg13_hv_nmos[ise]
  let current_x2n = chain + switch + @n.xdut.xamp.xota.xminn.nsg13_hv_pmos[ige]

  * level of each node: where its current crosses zero, interpolated
  * The current changes sign once, at the level at which the node's devices balance.
  if $pass = 0
    let offset = v(sweep)
    foreach node $nodes
      let current = current_{$node}
      let count = length(offset)
      let found = 0
      let level = 0
      let index = 1
      while index < count
        if found = 0
          let now = current[index]
          let before = current[index-1]
          if now*before <= 0
            let level = offset[index-1] + (offset[index]-offset[index-1])*before/(before-now)
            let found = 1
          end
        end
        let index = index + 1
      end
      if found = 0
        echo "Error: the current into $node does not cross zero from its return to 150 mV below"
      end
      alterparam trim_$node = $&level
      let level_mv = level*1e3
      echo "$node settles $&level_mv mV from its return"
    end
  end
  set pass = 1
end

* the settled levels, and what current is left on each node
let residue = 0
foreach node $nodes
  let probe = abs(current_{$node})
  if probe > residue
    let residue = probe
  end
end
let residue_fa = residue*1e15
echo "residue_fa = $&residue_fa"
let xp_v = v(xdut.xlna.xp)
let xn_v = v(xdut.xlna.xn)
let tp_v = v(xdut.xlna.tp)
let tn_v = v(xdut.xlna.tn)
let x2p_v = v(xdut.xamp.x2p)
let x2n_v = v(xdut.xamp.x2n)
echo "xp_v = $&xp_v"
echo "xn_v = $&xn_v"
echo "tp_v = $&tp_v"
echo "tn_v = $&tn_v"
echo "x2p_v = $&x2p_v"
echo "x2n_v = $&x2n_v"
let lowest = min(min(min(xp_v, xn_v), min(tp_v, tn_v)), min(x2p_v, x2n_v))
let highest = max(max(max(xp_v, xn_v), max(tp_v, tn_v)), max(x2p_v, x2n_v))
let window_margin_v = min(lowest - 0.05, 0.25 - highest)
echo "window_margin_v = $&window_margin_v"
.endc
.end
