Crossings
=========

.. note::

   The records below were made on the circuit before its rebuild inside the kit's device range (the
   thin-oxide pseudo-resistors, ota1 at 8 uA and ilpf at 5 nA). ``make crossings`` has not been run on the
   rebuilt circuit yet, so they do not describe it.

CI judges the channel at four corners. The specification's ranges also allow crossings of them, where fast
transistors meet a low supply or a cold die, and where the passives lean the other way from the transistors.
``make crossings`` runs the shortest bench of each block once at each crossing, from ``crossings/crossings.toml``,
which includes the channel's configuration and adds these corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ff_lowv
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

The benches are ``ac`` (the whole channel's band and gain), ``noise``, ``loops`` (both OTAs), ``headroom`` (every
current source and cascode of ota1, ota2, bias and lpf) and ``pseudores`` (the pseudo-resistor and its switch as
a block). The drawn core is simulated from its extracted netlist with the well junctions added, as in CI. The
figures below were printed by ``make crossings`` on the sources that gave SIGNOFF OPEN in
``signoff run signoff/channel.toml`` (only the model's row open). Every row that these benches feed was met at
every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_lowv
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - Gain at 1 kHz
     - 40 dB to 46 dB
     - 43.20 dB
     - 43.30 dB
     - 43.29 dB
     - 43.16 dB
   * - High-pass corner
     - 10 Hz at most
     - 1.41 Hz
     - 0.15 Hz
     - 0.012 Hz
     - 1.15 Hz
   * - Low-pass corner
     - 5 kHz to 15 kHz
     - 9.89 kHz
     - 12.37 kHz
     - 12.43 kHz
     - 8.18 kHz
   * - Input-referred noise
     - 6 uVrms at most
     - 5.29 uVrms
     - 4.09 uVrms
     - 4.20 uVrms
     - 5.06 uVrms
   * - Stage-1 phase margin, differential / common mode
     - 45 deg at least
     - 110.7 / 77.4 deg
     - 105.3 / 79.4 deg
     - 105.4 / 79.9 deg
     - 110.2 / 80.4 deg
   * - Stage-2 phase margin, differential / common mode
     - 45 deg at least
     - 87.4 / 73.7 deg
     - 87.1 / 71.0 deg
     - 87.2 / 73.5 deg
     - 87.6 / 75.5 deg
   * - Headroom
     - 50 mV at least
     - 61.5 mV
     - 63.3 mV
     - 70.1 mV
     - 63.4 mV
   * - Reset switch against its pseudo-resistor
     - 10 times at least
     - 11.5
     - 323
     - 13.4
     - 11.5
   * - Offset of X from its return, well leakage included
     - (printed)
     - 0.21 mV
     - 0.13 mV
     - 2.30 mV
     - 0.21 mV
   * - Switch settling on 15 pF to 1 mV
     - (printed)
     - 53 us
     - 25 us
     - 77 us
     - 31 us

The noise at ff_lowv (5.29 uVrms) is the worst of the channel and is also kept as the own row ``noise_ff_lowv``,
at ff_hot with the supply at 1.08 V. The stage-1 common-mode margin, 55 degrees or more by design at every corner
and crossing, is 77.4 degrees at worst. The pseudores bench is a block bench, so it does not see the supply,
and its figures at ff_lowv equal those at ff_hot. The noise bench at each crossing also ran its 1.08 V point,
since the ``noise_ff_lowv`` row carries it, and ff_cold gave 4.09 uVrms there.

Before the fixes of the first cut, ``ac`` at ff, 1.32 V, 0 C gave a low-pass corner of 12.3 kHz and at ff, 1.08 V,
70 C a high-pass corner of 3.9 Hz, and the stage-1 common-mode margin was 44.9 degrees with ss transistors and bcs
passives.

``make crossings`` also collects every row's figure of these runs into ``doc/records/crossings.csv``, which the
datasheet reads. The record committed now comes from the run of 2026-12-23 13:35 UTC, in which every
binding and own row is met and the noise stretch goal is missed at every crossing.
