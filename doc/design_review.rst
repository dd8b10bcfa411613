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

R1 to R8 come from the first review and S1 and S2 from the second. V1 to V8 come from a review of the first
cut, in which the landed channel was read device by device and its benches were rerun, and each case was
shown by a simulation. Both cases of the second review held for the plan: S1 was shown by the ``startup`` and ``artefact`` benches run with a 100 us pulse
(``signoff sim signoff/channel.toml startup --corner ss_cold --at tsettle=110u``), and S2 by the ``loops``
bench, whose hold-phase runs give the lower margins at every corner.
