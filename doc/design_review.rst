Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by reading
and arithmetic. A second review of the plan followed. Each finding below was fixed in the plan or in the
circuit, and each is covered by a row, a bench or a test that exists in this project. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A thin-oxide input pair leaks 0.5 pA to 30 pA of gate current onto X and X2 at 70 C. Its shot noise
       alone gives about 25 uVrms, and the dc current pulls the pseudo-resistors down, so fhp1 moves to tens
       of hertz.
     - high
     - Both input pairs and the reset switches are sg13_hv devices, a departure from the sg13_lv list.
     - ``noise`` row at ss_hot, ``hpf`` row at ff_hot, and ``x_leak_a`` printed by ``benches/noise.sp``,
       the dc current that X draws through its operating-point anchor.
   * - R2
     - A pair sized for 0.15 pF of input capacitance gives 16 uVrms of flicker noise at ss_hot.
     - high
     - Pair devices of 1000 um^2 to 1500 um^2, C1 of 10 pF, input capacitance near C1/4.
     - ``noise`` row at ss_hot, and the noise-density plot in ``doc/datasheet.md`` with each block's
       contribution named (``doc/noise_ss_hot.png``, from the model bench's ``.noise`` with every generator).
   * - R3
     - White noise under-counted: fnto of 1.85, a noise gain of 1.23 or more, the folding devices and both
       pseudo-resistor sides bring the white terms alone to 5.3 uVrms.
     - high
     - OTA1 at 8 uA with 7 uA in the pair, folding devices long and in strong inversion.
     - ``noise`` row at ss_hot and ``power`` row at tt.
   * - R4
     - After a 10 us supply ramp X2 lands near 0.78 V and X 0.35 V off, and only the pseudo-resistors bring
       them back, over seconds to minutes.
     - high
     - A ``settle`` input closes an hv NMOS switch beside every pseudo-resistor after the ramp. The
       ``function`` and ``startup`` benches start from the ramp.
     - ``function`` rows at every corner and the ``startup`` row.
   * - R5
     - With 2 mA logic pulses behind 10 Ohm the supply current swings 200 times the channel's own, and a short
       run ends while the teraohm nodes still move.
     - medium
     - The current at the channel's own pin, averaged over whole ripple periods, and the X and X2 common
       modes are held to the operating point of the corner.
     - ``startup`` row, and ``tests/test_meas.py::test_settle_time_of_known_decay`` on a waveform with
       ripple and a known settling time.
   * - R6
     - With the bulk tied to the source n is about 1.15, so 2 pF at 5 nA gives 16.2 kHz at ff, 1.32 V, 0 C.
     - medium
     - About 2.8 pF a side at the LPF output, C1b included.
     - ``lpf`` row at every corner, and the crossing runs before the corners close.
   * - R7
     - With its input tied to a 0.45 V to 0.55 V output through the pseudo-resistor, neither a PMOS nor an
       NMOS stage-2 pair has tail headroom at ss_cold.
     - medium
     - An hv PMOS pair on X2 with the level-shifted return, so X2 sits at 0.05 V to 0.25 V.
     - ``gain`` and ``thd`` rows at ss_cold.
   * - R8
     - The ideal gain came to 44.2 dB, 1.8 dB from the limit before extraction raises it.
     - medium
     - A design target of 43 dB at tt (A1 = 36, stage 2 at 4).
     - ``gain`` row at every corner.
   * - S1
     - The LPF output rises at only 5 nA into 2.8 pF, 1.8 mV/us, so a 100 us settle pulse is released with
       the LPF still climbing, and stage 2 holds the difference as an offset for seconds. The level-shift
       follower discharges X at about 2 mV/us.
     - high
     - The settle pulse is 700 us at the default 5 nA and scales with 1/ilpf, from the slowest slew and
       four LPF time constants. With 100 us, ss_cold left X2 at 0.31 V against 0.089 V and the artefact
       bench showed 114 mV of output offset; with 700 us, 0.13 mV at worst.
     - ``startup`` row with the 700 us pulse, and the own ``artefact_recovery`` row of
       ``benches/artefact.sp`` on the differential output.
   * - S2
     - The 2 pF sampling capacitors are disconnected in every hold phase, so the stage-2 loops lose most of
       their load and a CMFB loop with 45 degrees loaded falls to about 23 degrees.
     - medium
     - ota2 carries 0.29 pF of fixed output capacitance. The stage-2 loops are run with the capacitors
       connected and disconnected, and each phase-margin figure is the worse of the two. In the first cut
       the common-mode margin at ff_hot fell from 89.6 to 78.8 degrees when they were disconnected.
     - ``amp2_dm_phase_margin`` and ``amp2_cm_phase_margin`` rows, ``benches/loops.sp``.
   * - V1
     - ``noise`` at ff_hot gave 6.21 uVrms and at ff, 1.08 V, 70 C 6.22 uVrms, over 6 uVrms. The X-node
       pseudo-resistors were about 160 GOhm there, so fhp1 sat at 3.9 Hz and their current noise reached
       10 Hz (3.5 uVrms of the total). Modelling their floating wells raised it to 7.65 uVrms.
     - high
     - Each pseudo-resistor is a chain of 800, 400, 200 and 200 um sg13_lv PMOS, gates and wells on the
       return, longest device next to X. fhp1 at ff_hot fell to 1.1 Hz and the noise to 5.3 uVrms.
     - Own rows ``noise_every_corner`` and ``noise_ff_lowv``, with the ``noise`` row at ss_hot.
   * - V2
     - The stage-1 common-mode margin was 47.3 degrees at tt and 41.8 degrees with ss transistors, bcs
       passives, 100 fF on each pair drain and the pair's n-well on the tail. The vcf mirror node put a pole
       near 0.6 MHz, at the loop's crossing.
     - high
     - A 1/12 um vcf diode at 0.4 uA with half-width CMFB sinks moves that pole to 3.9 MHz. The margin with
       those loads is 73.8 to 80.5 degrees at the four corners and the four crossings. The well junctions
       of the pair and the pseudo-resistors go into every channel bench through
       ``benches/include/wells.sp``, scaled to the drawn well.
     - ``lna_cm_phase_margin`` at every corner on the extracted core with the well include, and the crossing
       run (``make crossings``).
   * - V3
     - Each pseudo-resistor had two floating n-wells on its inner nodes, whose junction leakage (about
       1.2 pA a well at 70 C) put 94 mV to 136 mV of offset on X through the resistor. No bench held them.
     - medium
     - Every well of the pseudo-resistor sits on its return, which the level-shift follower drives, so the
       leakage never reaches X. The wells are modelled with the kit's ``ddnwpsub`` junction diode scaled to
       the drawn well, and X now sits 0.2 mV to 2.3 mV from its return.
     - ``offset_mv`` of ``benches/pseudores.sp``, and the ``hpf``, ``noise`` and ``function`` rows with the
       well include.
   * - V4
     - The hv reset switch leaked only 12.8 times less than the pseudo-resistor at ff_hot with 0.05 V across
       and 2.95 times at ss_hot, and the raised resistance of V1 would have let it set fhp1.
     - medium
     - Two 0.3 um by 5 um hv NMOS in series. The ratio is 11.5 or more at every corner, and the switch
       still settles X within 80 us of the 700 us settle pulse. A T-switch brings nothing here, since X and
       its return differ by millivolts and each device sees the same voltage.
     - Own row ``reset_switch_ratio`` of ``benches/pseudores.sp``.
   * - V5
     - At ss_cold the ota1 folding sinks sat 9 mV to 14 mV above saturation and the ota2 level-shift sinks
       were in triode, and several comments gave wrong currents.
     - medium
     - The fold cascode gate comes from a stack of short segments, the stage-1 common-mode reference tracks
       the saturation voltages, and the ota2 level-shift sinks have their own weak-inversion diode. Every
       current source and cascode keeps 61 mV or more, and the comments match the operating points.
     - Own row ``headroom`` (``benches/headroom.sp``) at every corner.
   * - V6
     - Ten mismatch samples at ss_cold put the stage-1 output common mode at 0.349 V, leaving the NMOS
       cascodes 28 mV, and the output offset at 11.8 mV.
     - medium
     - The stage-1 common-mode reference of V5 lifts the cascodes. ``make mc`` runs 30 samples of
       ``benches/mismatch.sp`` at each corner.
     - Own rows ``output_offset``, ``lna_cascode_margin``, ``cmrr_50hz`` and ``cmrr_1khz``, 30 samples each.
   * - V7
     - The loops bench rebuilds both stages from their leaves, so a change in ``lna`` or ``amp2`` would not
       reach it.
     - low
     - The loops bench holds the channel itself beside its copy, on its own electrodes, and compares their
       closed-loop responses from 0.1 Hz to 1 MHz.
     - Own row ``loops_copy``.
   * - V8
     - The thd, power and artefact benches started from a failed operating point and its transient
       fallback, which left the pseudo-resistors' inner nodes off. Such a record drifted 65 mV in 120 ms.
     - low
     - Those benches start from the 10 us supply ramp with the settle pulse, as ``function`` and ``startup``
       do.
     - The ``thd``, ``power`` and ``artefact_recovery`` rows, whose runs print no fallback note.
   * - W1
     - 56 devices in ``cells/`` lay outside the kit's range, among them pseudo-resistor segments of 800 um,
       whose value rested on femtoampere currents that the model does not settle (128 fA, 134 fA and 0.9 fA at
       ff, 70 C, 5 mV for three ways of cutting one 800 um device).
     - high
     - Every MOS has L of 10 um or less and a finger of 10 um or less, longer devices as series stacks. The
       pseudo-resistor is four 0.3 um by 10 um sg13_hv_pmos back to back with gates and wells on the return, in
       both stages, and the reset switch five 0.3 um by 10 um sg13_hv_nmos in series.
     - ``tests/test_cells.py`` with its planted out-of-range and unreadable cases; own row ``hpf_tenfold``
       (nine more copies of every pseudo-resistor, ff_hot); the ``hpf`` and noise rows at every corner.
       ``reset_switch_ratio`` is met at ff_hot and ss_hot and recorded out of reach at tt and ss_cold.
   * - W2
     - The noise budget did not match the simulation: 5.01 uVrms at ss_hot, the lpf and the fold sinks over
       their shares.
     - medium
     - The pair at 1.5 times its current and area, the folds keeping their gm/I at the higher current (P2),
       the lpf at twice its capacitance with ilpf at 10 nA by default, and the X wiring cut in the redrawn core.
     - ``noise`` at ss_hot, ``noise_every_corner``, ``noise_ff_lowv`` and the stretch row; ``power`` at tt.
   * - W3
     - The drawn core put 221 fF between xp and xn and about 1.06 pF of wiring on each X, from Metal4 buses
       under the array.
     - medium
     - ``lna_core`` redrawn: mirrored halves, X top plates joined in TopMetal1 without buses, 10 um fingers.
       The X wiring is now 458 fF a node, of which about 280 fF is the pair's own gate and contact
       capacitance, and xp to xn 16.3 fF.
     - The noise rows on the extracted core; ``layout/couplings.py`` prints each X and T net's couplings
       (``tests/test_couplings.py``), and the datasheet gives the X wiring.
   * - W4
     - The benches' check that X lies within 20 mV of its return could not fail while the anchors hold X, and
       no bench showed where leakage puts X, T and X2; 1e15 H anchors and a 10 mHz sweep start moved and bounded
       the sub-hertz corners.
     - medium
     - ``benches/levels.sp`` forces every teraohm node from its return to 150 mV below and finds where the
       currents of the chain, the switch, the pair's gate and the well junctions balance. Decks that measure
       below 1 Hz give their anchors 1e21 H and sweep from 10 uHz. The dead check is replaced by the output
       common mode, which a fallback or a wrong common-mode state moves out of its window.
     - Own row ``settled_levels`` at every corner; the ``hpf`` row without a bound note.
   * - W5
     - The 50 Hz CMRR was set by mismatched high-pass corners (72.6 dB worst).
     - medium
     - Matched thick-oxide chains whose corner lies far below 1 Hz at every corner.
     - ``cmrr_50hz`` and its stretch row, 30 samples at every corner.
   * - W6
     - ``make model`` passed with a missed row, since a pipe into tee kept only tee's status.
     - high
     - The Makefile runs bash with pipefail, and ``make model`` fails on any missed row.
     - ``tests/test_make.py`` on a log recorded with the ``lpf_well_on_vdd`` patch.
   * - W7
     - The model is linear up to its clip.
     - high for chip use
     - Not built yet: the model's compression, fitted from an amplitude sweep on the transistors.
     - Not covered yet; listed in ``signoff/pending`` as ``model-compression``.
   * - W8
     - Datasheet figures that no run made.
     - medium
     - Not built yet: each datasheet figure from a record or marked as a design target.
     - Not covered yet; listed in ``signoff/pending`` as ``datasheet-figures``.
   * - W9
     - The model's supply coupling is the mismatch-free one.
     - medium
     - Not built yet: the coupling fitted from the worst psrr sample with its frequency dependence.
     - Not covered yet; listed in ``signoff/pending`` as ``model-supply-coupling``.
   * - W10
     - The extracted core drifted 17.8 mV after the settle pulse at ff_hot.
     - medium
     - The drift was the solver's round-off on the 55 mOhm plate resistors of 189 mim units (recorded in
       ``doc/failures.rst``); the drift bench takes each cap_cmim as its core, and the core is redrawn in
       mirrored halves.
     - Own row ``settle_drift``, ff_hot, with every pseudo-resistor at ten times its conductance; ``make drift``
       for the full-length record.
   * - P1
     - Thin-oxide pseudo-resistors with a gate offset leak gate current into X and lift it out of its window.
     - high
     - A thick-oxide chain with its gates on the return.
     - Own row ``settled_levels`` at every corner.
   * - P2
     - Fold sinks at half their transconductance need 0.48 V of saturation voltage at ss_cold.
     - high
     - The folds keep their gm/I at 5.55 uA.
     - ``headroom`` and ``lna_cascode_margin`` rows; the noise rows.
   * - P3
     - The settled-level and drift records would not fit in CI.
     - medium
     - Levels from the current balance; the drift on the channel with every pseudo-resistor at ten times its
       conductance, nine copies as one instance of nine, so that 0.5 s runs in under 5 minutes.
     - Own rows ``settled_levels`` and ``settle_drift``; ``make drift`` outside CI.
   * - P4
     - The budget left out the larger pair's gate capacitance.
     - medium
     - Budget taken at the new noise gain; X wiring cut in the redrawn core.
     - The noise rows and the X wiring printed from the extraction.
   * - P5
     - A 2 % symmetry target does not bound the drift.
     - low
     - Couplings to the tail, outputs and inputs matched in femtofarads; the drift row judges the result.
     - Own row ``settle_drift`` on the extracted core.
   * - X1
     - The level shift of one lv nmos follower moved 0.12 V between ss_cold and ff_hot, and X settled at
       0.36 V at ff_hot, above its window.
     - high
     - Each stage-1 output goes up by an lv pmos follower and down by an hv nmos follower, a shift that holds
       within 10 mV over the corners.
     - Own row ``settled_levels`` at every corner.
   * - X2
     - At ss_cold X settles 70 mV below its return, set by the switch's inner junctions against a chain that
       conducts about 1e-15 S a device, currents the model does not settle. A tenfold error in that leakage
       would move X further down toward the bottom of its window.
     - medium
     - Open: the window kept 33 mV at ss_cold as simulated before the level shift was resized; since then the
       levels bench finds no operating point at ss_cold, and no bench scales that leakage yet.
     - ``settled_levels`` at ss_cold, listed in ``signoff/pending``.
   * - X3
     - The lv pmos follower of the level shift put its source's drain a whole VSG above the output, and at
       ss_hot that source had 39.9 mV over vdsat against 50.
     - high
     - A follower of W/L 10, deep in weak inversion, with a wider hv nmos so the returns keep their levels.
     - ``headroom`` at every corner (xmupa and xmupn are in its list).
   * - X4
     - The stage-2 output common mode sits at 0.549 V at ss_hot, and 11 of 30 mismatch samples put it above
       the port's 0.55 V; the mismatch bench then refuses the sample. Lowering it takes headroom from ota2's
       common-mode tails and level-shift sinks, which keep only 63 mV to 65 mV at ss_cold.
     - high
     - Open: the spread of ota2's common mode under mismatch has to shrink; not yet designed.
     - The mismatch rows at ss_hot, listed in ``signoff/pending``.
   * - X5
     - The 50 Hz CMRR under mismatch misses 70 dB at every corner (66.9 dB at worst, ff_hot), always in
       the same sample, while the 1 kHz CMRR of every sample is 83 dB or more.
     - high
     - Open: cause not found (``doc/failures.rst``).
     - ``cmrr_50hz``, listed in ``signoff/pending``.
   * - X6
     - Settle falling during a signal leaves the gain times its value as a differential output offset, and the
       output common mode rises above 0.55 V.
     - medium
     - Stated in the Ports tables.
     - No bench: none ends settle with a signal on.

R1 to R8 come from the first review and S1 and S2 from the second. W1 to W10 and P1 to P5 come from the review of the drawn core and the model and from the review of the revision; X1 to X5 were found while the revision was built, and X6 in a run of it. V1 to V8 come from a review of the first
cut, in which the landed channel was read device by device and its benches were rerun, and each case was
shown by a simulation. Both cases of the second review held for the plan: S1 was shown by the ``startup`` and ``artefact`` benches run with a 100 us pulse
(``signoff sim signoff/channel.toml startup --corner ss_cold --at tsettle=110u``), and S2 by the ``loops``
bench, whose hold-phase runs give the lower margins at every corner.
