Mismatch
========

.. note::

   The tables below were made on the circuit before its rebuild inside the kit's device range. ``make mc``
   has not been run on the rebuilt circuit yet; the mismatch rows of ``signoff run`` judge it at every corner.

The mismatch benches draw 30 fixed-seed samples of the kit's device mismatch at each corner, with the drawn
first-stage core from its extracted netlist. ``benches/mismatch.sp`` takes the differential output offset and
the margin of the stage-1 NMOS cascodes from the operating point, as the settle switches leave the channel, and
the CMRR from two ac runs through the electrodes, one with a differential drive and one with a common-mode drive
of the 0.6 V electrode common mode. ``benches/psrr.sp`` gives the input-referred PSRR of the locked psrr row.
A sample costs a few seconds, so ``signoff run`` judges every one of them.

The figures below were printed by ``make mc`` (``signoff sim signoff/channel.toml mismatch --corner C
--samples 30`` at each corner, then ``signoff sim signoff/channel.toml psrr --corner tt --samples 30``), and
``signoff run signoff/channel.toml`` gave the same worst values. Each cell gives the worst sample, then the
spread of the 30 samples as one standard deviation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Differential output offset
     - 20 mV at most
     - 5.73 mV, 1.44 mV
     - 5.18 mV, 1.35 mV
     - 5.39 mV, 1.39 mV
     - 6.05 mV, 1.48 mV
   * - Stage-1 NMOS cascode margin
     - 50 mV at least, judged at ss_cold
     - 83.0 mV, 4.4 mV
     - 78.0 mV, 4.7 mV
     - 67.4 mV, 4.5 mV
     - 103.8 mV, 4.4 mV
   * - Stage-1 output common mode (printed, not judged)
     -
     - 0.487 V to 0.504 V
     - 0.539 V to 0.558 V
     - 0.444 V to 0.461 V
     - 0.554 V to 0.572 V
   * - CMRR at 50 Hz
     - 70 dB at least (stretch 82 dB)
     - 73.4 dB, 3.4 dB
     - 74.1 dB, 4.1 dB
     - 74.1 dB, 3.9 dB
     - 72.6 dB, 3.7 dB
   * - CMRR at 1 kHz
     - 70 dB at least (stretch 82 dB)
     - 75.6 dB, 7.2 dB
     - 74.8 dB, 6.6 dB
     - 75.0 dB, 7.3 dB
     - 75.6 dB, 4.7 dB
   * - PSRR at 1 kHz, input-referred
     - 50 dB at least (stretch 65 dB)
     - 89.7 dB, 7.0 dB
     -
     -
     -

Every binding row holds in every sample. The CMRR stretch goal of 82 dB is missed at every corner, so it is
printed as missed and gates nothing. The worst CMRR samples lie 3 dB to 4 dB below the median. We have not run
a sweep that separates the capacitor mismatch of C1 from the OTA1 pair and the pseudo-resistors as its cause.

The offset stays near 6 mV at worst because the input capacitors block the offset of stage 1, so the output
offset is that of OTA2 and its level-shift followers. The first cut, sampled ten times at ss_cold, had
11.8 mV of offset and 28 mV of cascode margin. The stage-1 common-mode reference now follows the saturation
voltages of the fold and cascode devices, which lifts the stage-1 output common mode and with it the cascodes.
