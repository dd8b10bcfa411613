Design failures
===============

Each failure met while building the channel, with its cause and its fix. The figures under Channel and benches,
Corners and mismatch, and Drawn core come from ``signoff sim`` and ``signoff run`` on the configurations in
``signoff/`` and ``crossings/``, or from ``make gds``. Those under Cells come from the block benches run on each
cell while its first cut was sized; those decks are not kept in the project, so the figures are a record of that
work and are not reproduced by any target.

Channel and benches
-------------------

**No dc operating point with the switches open.** Newton's method and both stepping methods fail on the
pseudo-resistor nodes, which sit at 1e13 Ohm to above 1e14 Ohm (ss_cold), and the inner nodes of each
pseudo-resistor fail even alone at ss_cold. ngspice then falls back to a short transient from zero, in which the
0.6 V input common mode steps X up through C1 to 0.69 V, so the ac run at tt gave -95 dB. Fix: the benches that
start from an operating point tie every teraohm node to its return by 1e15 H (``benches/include/anchor_def.sp``),
a short at dc and open from 0.01 Hz up, and refuse a result with X more than 20 mV from its return.

**The anchors stall a transient.** With the 1e15 H anchors, the THD run stopped at the first time step at
ss_hot ("timestep too small"), and 1e12 Ohm anchors did not let Newton converge. The first fix started the THD, power and
artefact benches from a 700 us settle pulse with the supply already up. Their operating point still failed and
fell back to a short transient, which leaves the inner nodes of each pseudo-resistor off, because the switch
joins only its ends. A record started that way drifted by 65 mV of differential output in 120 ms at tt with no
input, against 0.34 mV in 150 ms from the supply ramp. Fix: every transient bench starts from the 10 us supply
ramp with the settle pulse (``benches/include/power_up.sp``), as the channel does at power-up, and the tone
starts after the pulse.

**A held sample of the tone.** The THD run first had the tone running through the settle pulse. The switches
opened at -0.95 mV of input, which stage 1 then held as 0.12 V of differential output offset at ff_hot. Its decay
leaked into the spectrum and read 0.60 % THD. Fix: the tone starts 1 ms in, after the pulse, and the THD script
removes a slow polynomial drift fitted together with the harmonics (0.0017 % at ff_hot afterwards).

**The settle pulse was too short.** With settle released 100 us after the ramp, at ss_cold the LPF outputs were
still climbing on 5 nA and X was still falling on its 20 nA follower. After 1.5 ms X2 sat at 0.31 V against its
0.089 V operating point, X at 0.22 V against 0.099 V, and the output common mode at 0.11 V against 0.50 V
(``signoff sim signoff/channel.toml startup --corner ss_cold --at tsettle=110u``). A 100 us pulse after a 100 mV
artefact left 114 mV of differential output offset (``artefact`` bench, ``--at tsettle=100u``). Fix: settle is
held for 700 us at the default 5 nA, scaled by 1/ilpf. Start-up then takes 340 us at worst and the artefact
leaves 0.13 mV.

**The hold phase floated the sampling capacitor.** Disconnecting the 2 pF load through 1e15 Ohm left its node at
-1e9 V in the operating point, which pulled both stage-2 outputs to 0 V. Fix: the hold phase uses 1e9 Ohm, open
above 100 Hz and still a dc path.

**An ac run hides inverted common-mode feedback.** With the sense pairs of ota1 turned round, the ac run found the
unstable balance point and showed the normal gain. Fix: that planted fault is aimed at the transient from
power-up (``function`` row), where the output common mode runs away.

**The loops bench shared its electrodes with the channel.** To compare its copy of both stages with the channel
itself, the loops bench first hung a second channel on the same electrode nodes. The second C1 on each electrode
lowered the stage-1 common-mode margin of the copy from 47.3 to 44.6 degrees at tt
(``signoff sim signoff/channel.toml loops --corner tt``). Fix: the electrode model became a subcircuit, and the
channel beside the copy has its own pair, its own reference currents and its own 2 pF loads.

**A two-point linear ac sweep drops its last point.** ``ac lin 2 50 1k`` in ngspice 45 returned 50 Hz only, and
``lin 3`` returned 50 Hz and 525 Hz. Fix: the mismatch bench runs one frequency at a time.

Corners and mismatch
--------------------

**Noise over the limit at ff_hot.** The pseudo-resistors were about 180 GOhm at ff and 70 C, so fhp1 sat at 3 Hz
and their current noise reached 10 Hz (6.21 uVrms against 6 uVrms). Modelling their floating wells raised it to
7.65 uVrms. Fix: a chain of 800, 400, 200 and 200 um devices, 5.34 uVrms and fhp1 1.13 Hz at ff_hot
(``signoff sim signoff/channel.toml noise --corner ff_hot``, before the core was drawn).

**Floating wells put an offset on X.** The wells on the inner nodes of each pseudo-resistor leak about 1.2 pA to
the substrate at 70 C, which put 94 mV to 136 mV on X through the resistor. Fix: every well of the chain sits on
its return b, which the level-shift follower drives. X now sits 0.2 mV to 2.3 mV from its return
(``offset_mv`` of the ``pseudores`` bench).

**Gates on the inner nodes.** With the wells on b and the chain back to back, each gate put 55 fF of gate-to-well
capacitance on its inner node, which shorted that node to b from about 8 Hz (6.02 uVrms at ff_hot). Fix: the
gates sit on b too.

**Leakage floor of the chain.** With the wells on b, the gate-edge junction of each inner diffusion (about
3 TOhm at 70 C) and the gate-overlap tunnelling shunt the chain to b, so four 200 um devices gave 331 GOhm
instead of about 700. Fix: the longest device next to a.

**Reset switch ratio.** The single hv switch leaked 12.8 times less than the old pseudo-resistor at ff_hot and
2.95 times at ss_hot, with 0.05 V across at the bottom of the node window. The model's fixed 1e-15 S across every
device also caps one device at 1e15 Ohm. Fix: two 5 um devices in series, 11.5 times or more at every corner.

**Well junctions stall the operating point.** With the kit's junction diode on the returns, Newton lost the
operating point of ac and noise at ff_hot, of the loops bench in the hold phase, of startup at ss_cold and of two
mismatch samples at ss_cold, and the transient fallback failed too. Fix: the op-based benches give every node
1e15 Ohm to ground (``rshunt``, 1e-15 S against at least 1e-14 S on X) and take a first guess for the returns
from ``benches/include/guess.sp``, with which the failing mismatch sample converges. The startup deck keeps the
1e15 Ohm alone, because the first guess also steered its transient's first point, which then stopped at ss_hot
("timestep too small").

**Stage-1 common-mode loop with the drawn loads.** With 100 fF on each pair drain and the pair's well on the tail
the margin fell to 41.8 degrees (ss transistors, bcs passives). The vcf mirror node carried about 370 fF on
1.4 uS, a pole near 0.6 MHz at the loop's 0.7 MHz crossing. Fix: one 1/12 um diode at 0.4 uA with half-width
CMFB sinks, which moves the pole to 3.9 MHz.

**ota1 folding sinks at the edge of saturation.** They sat 9 mV to 14 mV above vdsat at ss_cold. The long narrow
diode that set the cascode gate also drifted about 40 mV against the cascode between ss and ff. Fix: a stack of
13 short segments (1/4 um) at 250 nA, 65 mV to 84 mV of margin.

**ota1 cascodes short of headroom at the hot corners.** The common-mode reference (0.36 V to 0.42 V) did not follow
the fold and cascode saturation voltages, which rise with temperature (-2 mV at ss_hot). Fix: a dense NMOS diode
minus a weak-inversion NMOS follower, 80 mV to 116 mV of cascode margin.

**Narrow devices in mismatch.** The kit's mismatch model applies an absolute width error that ``m=`` does not
average, so a 0.15 um diode moved the common-mode reference with a sigma of about 5 mV. Fix: 1 um wide segments.

**ota2 level-shift sinks in triode.** They were mirrored from the strong-inversion rail with X2 at 0.09 V, and the
reference cascode xmbnc had -93 mV at ff_hot. Fix: a weak-inversion diode of their own, a 0.4/40 um shifter, and a
plain diode in place of xmbnc.

**The inverted-CMFB fault was no longer caught.** With the new ota1, swapped sense pairs leave the stage-1 outputs
near 0.73 V to 0.83 V, where the gain still reads 42.7 dB at tt. At ss_hot the latch-up of the loop stopped the
transient ("timestep too small"), which is no catch. Fix: the startup deck also prints the stage-1 output common
mode at the end of its run against its operating point, 634 mV off under the fault at tt, judged by an own row.

Drawn core
----------

**Kit library not loaded in plain Python.** The KLayout package also provides ``pya``, so the import worked, the
kit's library was never registered, and PCell creation returned nothing. Fix: the script imports the kit's
library when SG13_dev is missing. The via stack also needs integer parameters.

**First DRC.** NW.e1 and TGO.a: the thick-oxide n-tap needs 0.62 um of well around it, so the well and the
thick oxide extend 0.65 um past the taps. M3.d and M4.d: single via pads were isolated, so three-column stacks
and longer buses. M1.b: the ptap strips left a notch at each ring corner, so a Metal1 frame covers them.

**T-node coupling.** The first bus order put tp beside outn, with 100 fF from tp to outn (10 % of C3) and
137 fF to vss. Fix: reordered buses, with the T and output nets wired only across the middle rows. tp now
carries 149 fF and the gain is 0.43 dB above the schematic's.

**A schematic-only fault on the drawn core.** Redrawing the schematic broke the C3 fault's patch, and a patch of
the schematic alone no longer moves a channel run that simulates the extracted core. Fix: the patch changes the
schematic and the layout script together and rebuilds with ``make gds``.

Cells
-----

**pseudores too low at ff_hot.** The first sizes (w = 0.3 um, l = 0.5 um to 4 um) gave 1.6 GOhm to 10 GOhm at
ff_hot, since the lv PMOS leaks strongly at zero VGS. Fix: minimum width and l = 50 um, 161 GOhm at ff_hot, which
puts the stage-1 corner at 3.9 Hz.

**bias drifted with its output voltage.** A plain long-L mirror moved 19 % to 28 % from 0.3 V to 1.2 V on its
output, and a self-cascode 4 %. Fix: a stacked-diode cascode mirror of 50 nA units, within 1 % over that range.

**lpf mirror ratio.** A plain lv NMOS mirror from the ilpf pin gave 6.4 nA instead of 5 nA through drain-induced
barrier lowering, which raised the corner by 28 %. The first fix used thick-oxide devices, against the rule that
only the input pairs and switches are sg13_hv. Fix: lv NMOS stacked diodes with the pin as the cascode gate rail,
5.00 nA to 5.17 nA over the corners.

**lpf corner low at ss_hot.** With 0.73 pF a side plus C1b (2.8 pF in all, as planned) the corner at ss_hot fell
under 7.5 kHz. Fix: 0.34 pF a side, 2.45 pF in all, 8.0 kHz at ss_hot and 12.3 kHz at ff, 1.32 V, 0 C
(``signoff sim signoff/channel.toml ac --corner ff_hot --at temp=0``).

**ota1 noise.** The first folding sinks (l = 8 um, light inversion) made the stage-1 noise 9.3 uVrms. Fix: longer,
denser sinks, a wider and shorter input pair (w = 1000 um, l = 1.25 um), and series-stacked output sources.

**ota1 mirror ratios.** A single l = 200 um diode mirrored 2.5 uA instead of 4 uA, since the model depends
strongly on L. Fix: every ratio mirror is built from series segments equal to its output device.

**ota1 gate leakage.** Thin-oxide gate current on the fold bias rail at ff and 70 C stole bias current and raised
the output common mode to 0.91 V. Fix: the fold bias branch runs at 100 nA.

**ota1 common-mode loop.** With a large mirror on the CMFB control node the common-mode phase margin was
21 to 38 degrees. Fix: a small control mirror and moderate-gm sense pairs, 47 to 49 degrees.

**ota1 cascode bias.** The first cascode bias put the fold nodes at 0.31 V at ss_cold and the cascodes in triode.
Fix: a separate dense diode sets the cascode gate, and the fold nodes sit at 0.21 V to 0.26 V.

**ota2 output common mode at 0.11 V.** Ratio errors of the first mirrors exceeded the CMFB range. Fix: integer
unit mirrors and a larger CMFB share.

**ota2 common-mode reference.** A single NMOS diode spread from 0.38 V to 0.52 V over the corners. Fix: two
stacked diodes and a wide follower, 0.47 V to 0.53 V.

**ota2 common-mode loop in the hold phase.** With the sampling capacitors disconnected the CMFB phase margin fell
to about 50 degrees. Fix: 0.29 pF of cap_cmim on each output; the worst was then 78.8 degrees at ff_hot.

Model
-----

**A least-squares fit pulled by the skirts.** The first fit of each stage minimised the relative complex error
over every point within 20 dB of the peak. Stage 1 has two high-pass nodes (X and the T nodes), and the lpf
followers pass part of the signal through their gate capacitance above 50 kHz, so neither is first order at its
ends. The fit put stage 1 at 31.50 dB against 31.29 dB and the lpf corner at 11.5 kHz against 10.3 kHz at tt,
with a worst error of 108 %. Fix: each stage keeps its peak and its -3 dB corners, and the poles are moved until
the fitted response has the same corners (``model/fit.py``). The model's gain then agrees within 0.01 dB.

**Electrode noise in the fit.** The channel deck of the model bench first set ``noisy=0`` before the electrode
include, whose own ``.param noisy=1`` then took over. The floor read 64 nV/sqrt(Hz) with a flat 58 nV/sqrt(Hz)
that no block of the channel owned. Fix: the deck's own parameters come after the includes.

**A transient from the operating point.** The stage-2 overdrive run first started from the operating point with
the anchors in place and stopped at the first logic pulse with "timestep too small" on a well junction of the
stage-2 returns, as the channel's own transient benches did before. Fix: the swing run starts from the supply
ramp and settle pulse, and the sine starts at 1 ms.

**High-pass corners below the sweep.** At ss_cold the stage-2 pole lies near 2.5 mHz, below the 1 mHz start of
the first sweep, and the 1e15 H anchors are only 6e12 Ohm at 1 mHz, below the pseudo-resistors at 0 C. Fix:
the model bench sweeps from 10 uHz and gives its anchors 1e21 H, still a short for the operating point. The ac
bench keeps its 1e15 H anchors, which can only raise its high-pass figure, and its row is a maximum.

**Noise fitted over part of the band.** A floor and corner fitted from 10 Hz to 2 kHz integrated to 4.71 uVrms
at ff_hot against 5.28 uVrms from ``.noise``, because the stage-1 pseudo-resistors add a steeper rise below
30 Hz there. Fix: the fit spans the whole band of the noise row, 10 Hz to 10 kHz, and the integrated figure
(``fit_noise_uvrms``) comes within 4 % at every corner.

**The corner's temperature as a temporary folder.** On a fresh clone, ``make model CORNER=ss VDD=1.08 TEMP=70``
fitted the model and then stopped in iverilog with "Error opening temporary file 70/...", because make hands
its command-line ``TEMP`` to every recipe and iverilog takes ``TEMP`` as its temporary folder. Fix: the
Makefile keeps ``TEMP`` out of the recipes' environment.

Rebuild inside the kit's range
------------------------------

**make model passed with a missed row.** With ``tests/faults/lpf_well_on_vdd.patch`` applied, ``make model
CORNER=tt`` printed ``row lpf_passband, missed`` and still exited 0, because the recipe piped ``signoff sim``
through ``tee``, which gave the pipe its own status, and then looked only for the ``model_gain`` row. Fix: the
Makefile runs every recipe in bash with ``pipefail``, and ``make model`` fails on any missed row of its log
(``make model-verdict``, tested on that log in ``tests/test_make.py``).

**The output drift after the settle pulse was the solver's.** With the first drawn core the differential output
moved 17.8 mV in 150 ms after the pulse at ff_hot, and 0.18 mV with the schematic core. We took the same
extracted channel without the logic ripple (``benches/drift.sp`` at ff_hot) and changed only the numerics:
4.1 mV with a 100 us step limit, 18.0 mV with 20 us, 17.1 mV with 20 us and ``reltol=1e-6``, 14.0 mV with the
trapezoidal rule, 80 mV with the KLU solver, and 18.0 mV with ``abstol=1e-14``. The schematic core gave 0.17 mV
with 20 us. A figure that follows the step count and the linear solver is round-off, not the circuit. Each
``cap_cmim`` is a 55 mOhm resistor in series with its ``cmim_core`` capacitor, and the resistor's internal node
carries 18 S. The round-off of that conductance times 0.36 V is about 1e-15 A a node at every step, which
integrates on the teraohm nodes. The schematic core has one such node for each capacitor (``m=50``) and the
two halves see the same error, while the extraction has one for each of its 189 unit cells and the errors of the
two sides differ. With the same extracted netlist and every unit written as its ``cmim_core`` alone, the drift
fell to 0.029 mV with 20 us steps. Fix: the drift bench runs its deck through ``meas/deck.py``, which writes each
``cap_cmim`` of the cells and the deck as its ``cmim_core`` of the same size. The T nodes ending 1.8 mV apart
were the same error, carried to the output by (2C4 + C2 + C3)/C3. The redrawn core still mirrors the two
halves, which the drift row then judges.

**X above its window at ff_hot.** One lv nmos follower shifted each stage-1 output down to its return. Its
VGS fell by 0.12 V from ss_cold to ff_hot while the output common mode rose 0.1 V with its reference, so the
settled X went from 0.10 V at ss_cold to 0.36 V at ff_hot (``benches/levels.sp``), against a 0.05 V to 0.25 V
window. A smaller follower or an hv one moved the same 0.12 V. The difference of an hv nmos VGS and an lv pmos
VSG at equal current holds within 10 mV over the four corners. Fix: each output goes up by an lv pmos
follower and down by an hv nmos follower; X now settles at 0.083 V to 0.221 V and X2 at 0.089 V to 0.226 V
(``signoff sim signoff/channel.toml levels --corner tt,ss_hot,ss_cold,ff_hot``).

**The settle pulse moved X2.** With the five-device switch the common mode of X2 stepped 5.3 mV down when
settle fell and stayed 2.1 % (tt) and 2.4 % (ff_hot) below its operating point, over the 2 % of the startup
row. A single device injected 0.56 mV and two 1.08 mV on 3.5 pF, and slower settle edges (10 us, 50 us) did
not help: the gates pull the floating inner nodes below ground, and xs1 then drains the node into them.
Fix: about 24 fF from each inner node to the return, which brings the step to that of xs1 alone. An hv pmos
gate capacitor did the same in a transient but, with its gate 90 mV below its well, drew 52 nA of gate
current at ff_hot in the kit's model, so the capacitors are mim.

**Newton on the mim capacitors' plate resistors.** Each kit mim capacitor puts 55 mOhm (18 S) in series with its
core. On the switch's inner nodes, which otherwise carry about 1e-15 S, the block bench found no operating
point and its transient fallback gave 2.7 GOhm for the pseudo-resistor, and the supply ramp at ss_hot stopped
at 1 us on "timestep too small". Fix: the pseudores, levels, startup and commonmode benches run through
``meas/deck.py``, which takes each cap_cmim as its core of the same size, as the drift record already did.

**Operating points with the new level shifters.** Newton found no operating point at ff_hot in the ac deck,
and at ss_cold and ff_hot in the startup deck, until the nodes between the two followers had a first guess
(0.85 V) and the startup deck also guessed ota1's common-mode control node. The levels bench found no first
point at tt when its sweep started 30 mV above the returns, or at ss_hot when it started 150 mV below them;
it now starts at the returns, with 1e18 Ohm to ground on every node in place of 1e15 Ohm and the negative
resistors that cancelled it.

**Benches too slow for CI.** The loops bench needed 35 s of gmin stepping for each of its 13 analyses, and
its hold-phase operating point fell back to a transient that ran over 10 minutes. The ac analysis recomputes
the operating point from nothing, so driving the breaks by ``alter`` alone did not help; Newton spent its 2000
iterations before stepping. Fix: ``itl1=50`` in that deck, so that gmin stepping starts at once (11 s an
analysis), and the breaks driven by ``alter``. The tenfold high-pass bench with 54 separate copies of the
pseudo-resistor ran over 20 minutes at ff_hot without an operating point. Fix: the nine copies of each are one
instance with ``m=9``, the same currents on the same nodes (31 s).

**The tenfold drift record.** The first record at 0.5 s gave 0.0089 mV, but its deck never defined the copies'
anchor inductance, so the figure is not used. With 1e21 H the time step collapsed 10 ns into the ramp on a
well junction; with 1e15 H, which carries 2.5e-17 A at most over the record, it runs in 4.5 minutes.

**The reset switch against its pseudo-resistor.** The thick-oxide chain conducts little more than the model's
fixed 1e-15 S a device at tt and ss_cold, and so does the open switch with the junction leakage of its inner
nodes. Four, five and ten devices in series gave 1.15, 1.11 and (at tt) 2.06 at the worst corner, against 10;
at ff_hot four gave 11.7 and five 20.3. Five stay, and the row is recorded out of reach in ``signoff/pending``.

**Mismatch samples without an operating point (open).** With the two level-shift followers of ota1, Newton
finds no operating point for some of the 30 psrr samples at tt, and its transient fallback then runs for many
minutes: samples 3, 8 and 28 with 1e15 Ohm shunts and a gmin of 1e-15 S, and samples 6, 16 and 19 once
those three were mended with 1e-13 S, 1e13 Ohm and a first guess for the outputs. Each failing sample found
its operating point under one change or another (no guess for the followers' inner nodes, the pmos followers'
wells on vdd, 1e-12 S), but no single change served all six: sample 16 failed with both the wells on vdd and
1e-12 S. With 1e11 Ohm and 1e-12 S all six found it in seconds, and the psrr bench then gave all 30 samples
(98.2 dB at worst) in the run on a clean clone; the mismatch samples at ss_cold still took about 4 minutes
each there. The loops deck, which still guesses the level shifters' inner nodes, found no operating point at
tt and ss_cold in that run; without that guess tt converges and ss_cold does not. Not yet fixed, and
``signoff/pending`` lists the rows.

**50 Hz CMRR at ss_cold (open).** An 8-sample mismatch run at ss_cold gave 69.4 dB at 50 Hz for sample 2, against
70, with 93.5 dB at 1 kHz for the same sample. The shunts of the deck moved it by 0.02 dB, and the chains'
corners lie near 20 uHz there, so the pseudo-resistors' mismatch does not explain the rise toward 50 Hz. Cause
not found, no fix yet.
In the 30-sample run of ``signoff run signoff/channel.toml`` at 169e039 the same sample 2 gave 67.6 dB at tt,
68.2 dB at ss_hot and 68.2 dB at ss_cold, with 84 dB or more at 1 kHz in every sample. Still no fix.

**Stage-2 output common mode under mismatch (open).** In that run 11 of the 30 samples at ss_hot put the output
common mode between 0.552 V and 0.565 V, above the port's 0.55 V, and the mismatch deck refused them as not in
the normal state. The nominal level at ss_hot is 0.549 V. Lowering ota2's reference would take the same voltage
from its common-mode tails and level-shift sinks, which keep 63 mV to 65 mV over vdsat at ss_cold, so the
spread under mismatch has to shrink instead. Not yet designed.

**Headroom of the level shift's current source.** The run on a clean clone at 979e6b4 gave 39.88 mV over
vdsat for xmupa at ss_hot, against 50: the pmos follower, 5 um by 10 um, put upp a whole VSG above an output
at 0.55 V, 1.0 V from a 1.08 V supply. Fix: a follower of W/L 10 (10 um by 1 um), deep in weak inversion,
with the hv nmos widened to 7 um by 6 um so that the returns keep their levels: xmupa then has 145 mV and
the smallest margin at ss_hot is 70.1 mV in xmcn (``signoff sim signoff/channel.toml headroom --corner
ss_hot``), the returns sit at 0.152, 0.216 and 0.218 V at tt, ss_hot and ff_hot (levels bench).

**Transient benches without an operating point at ss_cold.** The thd, function and artefact benches found
no operating point at ss_cold in that run, and their transient fallback stopped on "timestep too small"
with every node at NaN. The same deck converged with any of: each cap_cmim as its core, a guess for the
returns, 1e12 Ohm shunts, or the switch capacitors of the pseudo-resistor turned round, so Newton stood on
an edge there. The kit's cap_cmim has its 55 mOhm plate resistor at its plus terminal, and the switch
capacitors had that terminal on the switch's inner nodes, which carry femtoamperes when the switch is open.
Fix: the plus plates on the return, which the follower drives; the thd bench then gave 0.0109 % at ss_cold.

**Model bench without an operating point at tt.** The model bench's decks had neither the guess for ota1's
level shift nor ``itl1=50``, and its whole-channel deck at tt ran past 30 minutes in the run on a clean clone
(and past 20 minutes again at 169e039). Fix: both, as in the ac bench; the deck then found its operating
point in 30 s.

**The loops deck's copy at low frequency.** With the ota1 change the loops deck found its operating points
at every corner, but its copy of both stages and the channel beside it parted by 2.27 dB at tt and 0.44 dB at
ff_hot (limit 0.1 dB). Both peaked near 60 dB at 0.1 Hz, where the ac bench gives 42.9 dB: the deck's 1e12 Ohm
from every node to ground, chosen for Newton, is not small against the pseudo-resistors below 1 Hz. Fix: the
comparison runs with 1e15 Ohm and 1e-15 S, set by ``option`` in the deck's control block, and the loops
after it with 1e12 Ohm as before (0.04 dB at tt in a trial deck).

**Model fit at ss_cold.** The model bench fitted stage 1's low-pass corner at 0.26 mHz at ss_cold, and its
Icarus tone run was then set to wait 12000 s for a pole that the stage does not have. Stage 1 peaks 4 dB near
its high-pass corner there (35.1 dB at 0.16 mHz against 30.98 dB at 1 kHz, from its two pseudo-resistor
nodes), and the fit read the passband gain and both corners from the peak. Fix: the fit reads the passband
gain at 1 kHz and looks for each corner outward from there; the same bench then gave 111 kHz and a gain error
of 0.0035 dB (``signoff sim signoff/channel.toml model --corner ss_cold``). A first guess, that the anchors of
the switch's inner nodes resonated with the new switch capacitors, was tried and left nothing changed.

**Model bench without an operating point at ff_hot.** With the guess for ota1's level shift and ``itl1=50`` the
model bench's whole-channel deck found no operating point at ff_hot (itl1 of 30, 50 and 100 and a guess of
0.69 V, the level there, all failed), while without that guess it found one in 17 s; at tt it is the other way
round. The ac bench, with the same guesses, converges at both, so the outcome turns on details such as the order
of the elements. A second attempt after the first had failed cost the failure's 15 minutes or more of
transient fallback. Fix: the model bench runs such a deck twice at once, with and without the guess, and takes
the first run that ends without an error (``solve`` in ``model/bench.py``); the bench then took under 100 s at
tt and at ff_hot (``signoff sim signoff/channel.toml model``).
