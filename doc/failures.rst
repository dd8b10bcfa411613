Design failures
===============

Each failure met while building the channel, with its cause and its fix. The figures under Channel and benches
come from ``signoff sim`` and ``signoff run`` on ``signoff/channel.toml``. Those under Cells and Open come from the
block benches run on each cell while its first cut was sized; those decks are not kept in the project, so the
figures are a record of that work and are not reproduced by any target.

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
to about 50 degrees. Fix: 0.29 pF of cap_cmim on each output; the worst is now 78.8 degrees at ff_hot.

Open
----

**Well leakage of the pseudo-resistors.** The kit's PMOS model does not include the leakage of each n-well to the
substrate. An estimate with the kit's deep n-well diode gives about 1.2 pA a well at 70 C, which would put 60 mV
to 140 mV of offset on X through the pseudo-resistor. This is an estimate only; it is not simulated in any bench.

**Switch off-ratio at 0.05 V.** At ff_hot and 0.05 V the hv reset switch leaks only 6.4 times less than the
pseudo-resistor, against the ten times planned; at 0.15 V and above it is 178 times or more. A longer switch
settles too slowly (about 50 us).
