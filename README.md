# fieldpotential-amp

fieldpotential-amp is a fully differential neural recording channel, hard IP in IHP SG13G2 for the electrode
inputs of an implantable seizure-detection processor. It takes the field potential between two cortical
electrodes, amplifies it by about 43 dB with a band of a fraction of a hertz to 10 kHz, and drives the
processor's sampling ADC. It runs from the processor's own 1.2 V supply (1.08 V to 1.32 V, 0 C to 70 C), logic
ripple included, and its input-referred noise must stay under 6 uVrms.

```
 electrodes          stage 1 (lna)              lpf            stage 2 (amp2)          to ADC
 inp --100k--||C1--+-[ ota1 ]-+------------- [ SF ]--||C1b--+-[ ota2 ]-+------- outp  2 pF
                   |  T-net   |   31 dB      0 dB           |  Cf      | 12 dB
 inn --100k--||C1--+-[      ]-+------------- [ SF ]--||C1b--+-[      ]-+------- outn  2 pF
             pseudo-resistors to the shifted outputs  ilpf   pseudo-resistors
                      bias <- iref                settle -> reset switch beside every pseudo-resistor
```

Stage 1 is a capacitively coupled amplifier whose feedback is a T-capacitor network: C3 from each output to a
T node, C2 from the T node to the OTA input X, and C4 bridging the two T nodes. Its gain is
A1 = (C1/C2)(2C4+C2+C3)/C3 = 36 with C1 = 10 pF, C2 = C3 = 1 pF and C4 = 0.8 pF, so a large gain comes from
a small input capacitance. A PMOS source follower on each side sets the upper corner with its bias current,
and stage 2 adds 12 dB with C1b = 4 Cf.

## Results

### The circuit rebuilt inside the kit's device range

Every MOS now lies inside the kit's range (`tests/test_cells.py`), the pseudo-resistors are four thick-oxide
pmos, ota1's pair runs at 1.5 times its current, the lpf at 10 nA with twice its capacitance, and each
stage-1 output reaches its return through an lv pmos and an hv nmos follower. No whole `signoff run` of this
circuit has ended in SIGNOFF OPEN with only out-of-reach rows: the 50 Hz CMRR misses 70 dB under mismatch, the
stage-2 output common mode leaves its port's window in 11 of 30 mismatch samples at ss_hot, some mismatch
samples find no operating point, and the drift and settled-level benches find no solution at one corner each
(see `signoff/pending` and `doc/failures.rst`). The figures below come from the runs named beside them, each on
the extracted core with the other blocks on their schematics, at tt, ss_hot, ss_cold and ff_hot. "The run at
169e039" is `signoff run signoff/channel.toml` at commit 169e039; the loops and model rows come from single
benches after their decks were mended (`signoff sim signoff/channel.toml BENCH --corner CORNER`).

| figure | limit | tt | ss_hot | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| gain at 1 kHz | 40 to 46 dB | 42.93 dB | 42.88 dB | 42.96 dB | 42.88 dB | ac bench of the run at 169e039 |
| high-pass corner | 10 Hz | 3.9 mHz | 54 mHz | 37 uHz | 0.23 Hz | same |
| high-pass corner, every pseudo-resistor ten times its conductance | 10 Hz | | | | 2.28 Hz | `signoff sim signoff/channel.toml hpf_tenfold --corner ff_hot` at 1599fd7 |
| low-pass corner, ilpf = 10 nA | 5 to 15 kHz | 10.09 kHz | 8.05 kHz | 10.13 kHz | 9.74 kHz | ac bench of the run at 169e039 |
| input-referred noise, 10 Hz to 10 kHz | 6 uVrms (stretch 4) | 3.41 uVrms | 3.86 uVrms | 3.11 uVrms | 3.98 uVrms | noise bench of the run at 169e039 |
| noise at ff, 1.08 V, 70 C | 6 uVrms | | | | 3.99 uVrms | same |
| supply power | 26 uW at 1.2 V | 21.4 uW | | | | power bench of the same run |
| THD, 2 mVpp at 1 kHz | 1 % | 0.0084 % | 0.015 % | 0.010 % | 0.0099 % | thd bench of the same run |
| transient gain after power-up | 40 to 46 dB | 42.93 dB | 42.88 dB | 42.96 dB | 42.87 dB | function bench of the same run |
| start-up from the supply ramp | 1000 us | 350 us | 460 us | 450 us | 290 us | startup bench of the same run |
| stage-1 output common mode after start-up | 10 mV | 0.82 mV | 1.33 mV | 1.31 mV | 0.66 mV | same |
| artefact recovery, output offset | 10 mV | 0.0072 mV | 0.054 mV | 0.041 mV | 0.012 mV | artefact bench of the same run |
| headroom of every current source and cascode | 50 mV | 61.8 mV | 70.1 mV | 51.3 mV | 62.5 mV | headroom bench of the same run |
| settled X and T / X2, where their currents balance | 0.05 to 0.25 V | 0.152 / 0.165 V | 0.216 / 0.192 V | no solution | 0.218 / 0.226 V | `signoff sim signoff/channel.toml levels` at 169e039 |
| drift after the settle pulse, tenfold pseudo-resistors | 2 mV | | | | no solution | `signoff sim signoff/channel.toml drift --corner ff_hot` at db1dd15 |
| reset switch against its pseudo-resistor | 10 times | 3.37 | 10.4 | 1.11 | 20.3 | `signoff sim signoff/channel.toml pseudores` at 1599fd7, block bench on the schematic; out of reach at tt and ss_cold |
| phase margin, stage 1 dm / cm | 45 deg | 98.7 / 62.5 deg | 101.1 / 62.5 deg | 95.9 / 65.0 deg | 103.4 / 61.6 deg | `signoff sim signoff/channel.toml loops` at db1dd15 |
| phase margin, stage 2 dm / cm | 45 deg | 87.5 / 73.7 deg | 87.8 / 76.6 deg | 87.6 / 75.1 deg | 87.4 / 72.6 deg | same |
| loops bench's copy against the channel, 0.1 Hz to 1 MHz | 0.1 dB | 0.040 dB | 0.000003 dB | 0.0000015 dB | 0.000012 dB | same |
| PSRR at 1 kHz, worst of 30 mismatch samples | 50 dB (stretch 65) | 98.2 dB | | | | psrr bench of the run at 169e039 |
| output offset, worst of the mismatch samples that ran | 20 mV | 9.56 mV | 9.33 mV | 9.35 mV | 9.88 mV | mismatch bench of `.ci/run` on a clean clone at 3f1ebca |
| 50 Hz CMRR, worst of the mismatch samples that ran | 70 dB (stretch 82) | 67.6 dB | 68.2 dB | 68.2 dB | 66.9 dB | same |
| 1 kHz CMRR, worst of the mismatch samples that ran | 70 dB (stretch 82) | 84.1 dB | 84.0 dB | 83.6 dB | 83.2 dB | same |
| model's gain at 1 kHz against the transistors | 0.5 dB | 0.0039 dB | 0.0045 dB | 0.0035 dB | 0.0046 dB | `signoff sim signoff/channel.toml model` at ade3168 |
| lpf passband gain / corner at twice ilpf against twice the corner, from the model's fit | -0.5 dB or more / 0.9 to 1.1 | -0.0032 dB / 0.961 | -0.0072 dB / 0.964 | -0.0045 dB / 0.957 | -0.0036 dB / 0.962 | same |

The noise stretch row of 4 uVrms is met at every corner (3.99 uVrms at worst, ff_hot at 1.08 V). In the mismatch
bench of the run at 3f1ebca 27 of the 120 samples gave no value: at ss_hot 11 whose output common mode lay
above 0.55 V and one without an operating point, at ss_cold 7 without one and one at 0.5505 V, and at ff_hot 7
without one (one of them stopped by `signoff`'s time limit in the transient fallback). `make mc`,
`make crossings`, `make model` at every corner, `make drift` and `make datasheet` have not been run on the
rebuilt circuit, so `doc/crossings.rst`, `doc/mismatch.rst` and `doc/datasheet.md` still describe the circuit
before it.

### The circuit before the rebuild

Every channel bench simulates the drawn first-stage core from its extracted netlist (capacitance only), with the
n-well junctions that the extraction leaves out added by `benches/include/wells.sp`. Every other block is its
schematic with estimated wire loads. The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 70 C, wcs passives),
ss_cold (ss, 1.08 V, 0 C, wcs) and ff_hot (ff, 1.32 V, 70 C, bcs). Every figure below comes from
`signoff run signoff/channel.toml` (SIGNOFF PASS). The datasheet, `doc/datasheet.md`, gives every row at
every corner, the crossings and the mismatch samples, read from the records of those runs by `make datasheet`.

| figure | limit | tt | ss_hot | worst corner | netlist |
|---|---|---|---|---|---|
| gain at 1 kHz | 40 to 46 dB | 43.24 dB | 43.16 dB | 43.16 dB, ss_hot | extracted core |
| input-referred noise, 10 Hz to 10 kHz | 6 uVrms | 4.42 uVrms | 5.01 uVrms | 5.29 uVrms, ff_hot | extracted core |
| noise at ff, 1.08 V, 70 C | 6 uVrms | | | 5.29 uVrms | extracted core |
| low-pass corner, ilpf = 5 nA | 5 to 15 kHz | 10.21 kHz | 8.16 kHz | 8.16 kHz, ss_hot | extracted core |
| high-pass corner | 10 Hz | 0.030 Hz | 0.19 Hz | 1.41 Hz, ff_hot | extracted core |
| supply power | 26 uW at 1.2 V | 16.0 uW | | tt is the row's corner | extracted core |
| THD, 2 mVpp at 1 kHz | 1 % | 0.023 % | 0.018 % | 0.031 %, ff_hot | extracted core |
| PSRR at 1 kHz, worst of 30 mismatch samples | 50 dB | 89.7 dB | | tt is the row's corner | extracted core |
| transient gain after power-up | 40 to 46 dB | 43.24 dB | 43.16 dB | 43.16 dB, ss_hot | extracted core |
| start-up from the supply ramp | 1000 us | 250 us | 300 us | 300 us, ss_hot and ss_cold | extracted core |
| stage-1 output common mode after start-up, against its operating point | 10 mV | 0.85 mV | 1.60 mV | 1.60 mV, ss_hot | extracted core |
| artefact recovery, output offset | 10 mV | 0.075 mV | 0.021 mV | 0.075 mV, tt | extracted core |
| phase margin, stage 1 differential / common mode | 45 deg | 107 / 79.4 deg | 110 / 79.8 deg | 77.9 deg (cm), ff_hot | extracted core |
| phase margin, stage 2 differential / common mode | 45 deg | 87.4 / 74.1 deg | 87.7 / 77.4 deg | 73.1 deg (cm), ff_hot | extracted core |
| headroom of every current source and cascode | 50 mV | 73.0 mV | 83.8 mV | 63.4 mV, ff_hot | extracted core |
| reset switch against its pseudo-resistor, open | 10 times | 42.4 | 17.3 | 11.5, ff_hot | schematic (block bench) |
| output offset, worst of 30 samples a corner | 20 mV | | | 6.05 mV, ff_hot | extracted core |
| stage-1 cascode margin at ss_cold, worst of 30 samples | 50 mV | | | 67.4 mV | extracted core |
| CMRR at 50 Hz / 1 kHz, worst of 30 samples a corner | 70 dB | | | 72.6 dB / 74.7 dB | extracted core |
| model's gain at 1 kHz against the transistors | 0.5 dB | 0.005 dB | 0.006 dB | 0.006 dB, ss_cold | model against extracted core |
| lpf passband gain, from the model's fit | -0.5 dB or more | -0.005 dB | -0.008 dB | -0.008 dB, ss_hot | extracted core |
| lpf corner at twice ilpf against twice the corner | 0.9 to 1.1 | 0.947 | 0.947 | 0.942, ss_cold | extracted core |

The stretch goals of 4 uVrms of noise (5.01 uVrms at ss_hot) and 82 dB of CMRR (72.6 dB at worst) are missed;
the PSRR stretch goal of 65 dB is met. The loops bench holds the channel
itself beside its copy of both stages, and their responses differ by 0.00014 dB at most. The high-pass corner at
ss_cold lies near the 0.01 Hz start of the sweep.

The drawn core alone is signed off by `signoff run signoff/lna_core.toml` (SIGNOFF PASS: DRC clean, LVS match,
gain 42.80 dB to 42.90 dB at the four corners). The crossings of the ranges are recorded in `doc/crossings.rst`
(`make crossings`), and the mismatch runs in `doc/mismatch.rst` (`make mc`).

## Ports

| port | direction | at tt | notes |
|---|---|---|---|
| inp, inn | input | electrode potential | ac-coupled through C1 (10 pF) |
| outp, outn | output | common mode 0.50 V | each drives a 2 pF sampling capacitor to vss; the 0.45 V to 0.55 V common-mode window needs a settle pulse that ends with the inputs quiet, otherwise the common mode rises above it |
| iref | input | 500 nA into the pin | bias reference |
| ilpf | input | 10 nA into the pin | sets the low-pass corner, 8.05 kHz (ss_hot) to 10.13 kHz (ss_cold) at 10 nA (ac bench of the run at 169e039, extracted core) |
| settle | input | 1.2 V CMOS, high resets | hold high for at least 700 us x (10 nA / ilpf) after the supply ramp and after a stimulation artefact; a signal at the inputs when settle falls stays at the outputs as a differential offset of the gain times its value then, which decays with the high-pass corner |
| vdd, vss | supply | 1.2 V | shared with the processor's logic |

The settle time follows the slowest node. At power-up each LPF output climbs 0.6 V to 0.85 V on 10 nA into
about 5 pF, and X is pulled down by a 20 nA follower, so a 100 us pulse leaves X2 and the stage-2 output
common mode far off at ss_cold (see `doc/failures.rst`).

## Using it

The project needs `ngspice`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, Icarus Verilog for the model, and `signoff`, the machine's sign-off command, which runs the benches at every corner and
holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. The channel is not
signed off: `signoff/pending` lists the rows still unmet or not yet measured at every corner and sample (among
them the 50 Hz CMRR, the reset switch's ratio at tt and ss_cold, and the mismatch rows) and the blocks not yet
drawn, so its run ends SIGNOFF OPEN at best.

```
make sim                                   # the whole channel from power-up at tt, 1.2 V, 27 C
make sim CORNER=ss VDD=1.08 TEMP=70        # at a process corner, supply and temperature
make test                                  # the measurement scripts' tests, then signoff run on each configuration
make layout                                # draws the first-stage core and signs it off alone (signoff/lna_core.toml)
make mc                                    # 30 fixed-seed mismatch samples at each corner, and the psrr row's 30 at tt
make crossings                             # the block benches at the crossings of the ranges, outside CI
make model                                 # fits the model at CORNER, VDD and TEMP, then its Icarus testbench
make records                               # make model, then the model's long records into doc/records
make datasheet                             # doc/datasheet.md and its plots, from the records of make test
```

Both commands install their Python packages first. `CORNER` takes a process (tt, ss, ff), which picks the
configured corner of that process with its passives, or a corner name (tt, ss_hot, ss_cold, ff_hot).

## Drawn first-stage core

The first-stage core (`lna_core`, the input pair and the T-capacitor array) is drawn by `layout/lna_core.py`, a
KLayout script that places the kit's PCells and straight wires. `make gds` writes `build/gds/lna_core.gds`, and
every channel bench simulates its extracted netlist.

![lna_core as drawn](doc/lna_core.png)

The capacitor array sits above the input pair. Its left half holds the positive side and its right half is the
mirror image of the left with every net swapped, so that each coupling of xp and tp has a twin on xn and tn. The
capacitors are 0.2 pF cap_cmim units, 11.5 um square. Each half has an 8 by 8 grid with 50 units of C1, 5 of C2,
5 of C3, 2 of C4 and two dummies, and a ring of dummy units surrounds both halves. Every top plate is on X or on
a T node, since the bottom plate carries the larger parasitic to the substrate. The T units fill the two top rows
beside the axis. The C4 units face their twins across the axis, where two short links take each unit's bottom
plate to the top plate of its twin, so the two halves of C4 have their top plates on opposite T nodes.

No bus runs under the plates. Plates of one net are joined to their neighbours across the gaps, the top plates in
TopMetal1 and the bottom plates in Metal5. The bottom-plate ports (inp, inn, tp, tn, outp, outn) leave under the
dummy ring in Metal4, and each X reaches the pair by a Metal3 spine beside it and a TopMetal2 strap over the dummy
ring. The only X runs side by side are the pair's straps, and the vss strap runs between them.

The pair is two rows of one 152-finger sg13_hv_pmos each (10 um by 1.25 um fingers), with a dummy finger at each
row end. Each row holds 75 units of two fingers around a shared drain, ABBA...ABA...ABBA in row 0, and row 1 is
row 0 turned by 180 degrees about the pair's centre (BAAB...BAB...BAAB), so both devices share one centroid and
their wiring is a turned copy. Each finger is contacted at one end and its drain leaves at the other end, so no
strap runs over the gates. Between the rows the straps run xp, dn, vss, dp and xn, with the sources tied to an
n-tap under each row. The schematic writes each device as 75 two-finger units (w=20u ng=2 m=75).

| figure | value | source |
|---|---|---|
| size | 265.0 um by 186.7 um | `make gds` |
| gain at 1 kHz, drawn core extracted | 42.88 dB tt, 42.83 dB ss_hot, 42.90 dB ss_cold, 42.80 dB ff_hot | `make layout` |
| gain at 1 kHz, drawn devices on the schematic | 42.71 dB tt | `signoff sim signoff/lna_core.toml ac --corner tt --schematic` |
| wiring on each X node | 458 fF (xp and xn), of which 66 fF to its own input and 16 fF to the other X | `python3 layout/couplings.py` |
| wiring on each T node | 47.5 fF (tp and tn) | `python3 layout/couplings.py` |
| largest difference between twin couplings to tail, outp, outn, inp and inn | 0.001 fF | `python3 layout/couplings.py` |
| n-well of the pair, on tail | 9972 um2, 585 um around | `make gds` |

`layout/couplings.py` reads `build/extracted/lna_core.spice` (written by `signoff extract signoff/lna_core.toml
lna_core`) and prints every coupling of xp and tp beside its twin on xn and tn, with the difference in fF and each
node's total. With `--limit` it fails when twins differ on a net that moves after the settle pulse by more than the
given number of femtofarads.

Most of the wiring on X belongs to the pair itself. The extraction counts the gate area as poly over the well
(about 0.11 fF for each um of finger, 164 fF on each X) and the contact columns' fringe to the gates (about 92 fF,
half to tail and half to the drain), whatever the routing. The rest is the plates' fringe, the pair's straps and
the spines. The extracted gain lies 0.17 dB above the schematic's. The wiring on each T node adds to the sum
2C4 + C2 + C3 in A1, so 150 fF raises the gain by about 4 %. Magic extracts no n-well capacitance, so the junction
of the pair's well is added in every channel bench by `benches/include/wells.sp`, scaled to the drawn well.

## Model

`model/fieldpotential_amp.sv` is the channel's view for the processor's chip simulations, a real-number module
with the channel's ports (`inp`, `inn`, `outp`, `outn` and `vdd` as voltages, `iref` and `ilpf` as currents in
amperes, `settle` as logic). Each stage is a gain with a high-pass and a low-pass pole, the lpf pole is
`LPF_HZ_PER_AMPERE` times `ilpf`, the input-referred noise is a white floor with a flicker corner from a seeded
generator, and the supply reaches the outputs by the differential and common-mode gains at 1 kHz. While
`settle` is high both high-pass states are held at reset. Each output is clipped at the levels that stage 2
reached when it was overdriven, and `TIMESTEP_S` (1 us by default) sets the update rate. With `iref` below half
its nominal value both outputs sit at 0 V.

Nothing in it is typed in. The bench `model` (`model/bench.py`) runs at each corner inside `signoff run`: it
simulates the whole channel (ac, `.noise` with every generator, supply gain), stage 1 loaded by the lpf, the
lpf loaded by stage 2 at the default and at twice the `ilpf` current, and stage 2 loaded by the sampling
capacitors, ac and overdriven. It fits the parameters, writes `params.json` and `params.svh` into its run folder,
runs the model on a 1 kHz tone in Icarus and runs the self-checking testbench `model/check_tb.sv`. Its row holds
the model's gain within 0.5 dB of the channel's transistor gain at the same corner, and two own rows hold the
lpf's passband gain and the proportion of its corner to `ilpf`, which the model assumes. In the processor's
simulation the module takes the parameters of the corner from that `params.svh`.

## Departures

Both input pairs, the reset switches and the pseudo-resistors are thick-oxide sg13_hv devices, where the specification lists sg13_lv.
At 70 C a thin-oxide pair leaks 0.5 pA to 30 pA of gate current onto the teraohm input nodes X and X2. Its shot
noise alone exceeds the noise limit, and its dc current pulls the pseudo-resistors down and moves the high-pass
corner to tens of hertz. The kit's hv PMOS shows no gate current. The noise bench prints the dc current that X draws through its
operating-point anchor (`x_leak_a`). It holds the pair's gate current together with the junctions on X and the
1e15 Ohm that the op-based benches put from every node to ground, and reads 0.40 pA (ss_cold) to 0.81 pA
(ff_hot) in `signoff run`, of which that shunt takes 0.18 pA to 0.36 pA.

The pseudo-resistors are four 0.3 um by 10 um sg13_hv_pmos back to back, gates and wells on the return. A
thin-oxide chain inside the kit's range needs its gates held above the return, and each such device then leaks
59 fA to 129 fA of gate current at ff_hot, half of it into X. The kit's hv pmos shows none with its gate on its
well. The stage-1 level shifters use an sg13_hv_nmos follower for its threshold, which with an sg13_lv pmos
follower gives a shift that holds over the corners. Every other device is sg13_lv.

OTA1 runs at 8 uA rather than the specification's 6 uA, because the kit's thermal noise factor and the pair's
flicker noise leave too little noise margin at 6 uA. The supply power stays at 16.0 uW against 26 uW.

The bias cell hands each OTA one reference current, and each OTA makes its own gate, cascode and common-mode
reference voltages. This keeps each OTA's biases on its own devices and suits a later array that shares one
bias network.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | the KLayout script that draws `lna_core`, the one that plots it, and the report of its couplings |
| `cells/` | one SPICE subcircuit a block: leaves `bias`, `lna_core`, `ota1`, `pseudores`, `lpf`, `ota2`; parents `lna`, `amp2`, `channel` |
| `benches/` | ngspice decks, with the shared electrode, supply, load and settle drives in `benches/include/` |
| `meas/` | measurement scripts: THD, lock-in gain, settling time, phase margin |
| `signoff/` | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings of the ranges, run by `make crossings` outside CI |
| `model/` | the real-number SystemVerilog model, its Icarus testbenches, the fit and the model bench |
| `datasheet/` | the datasheet generator and its plots |
| `tests/` | tests of the measurement scripts, the fit, the model and the datasheet, and the planted faults |
| `doc/` | datasheet, design review, design failures, and `doc/records/` with the crossings and the model's long records |
