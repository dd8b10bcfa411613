| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential midband gain at 1 kHz, electrode to the 2 pF sampling load | at least 40, at most 46 | 43.243 | dB | tt | 43.165 | 43.243 | met on the schematic |
| high-pass -3 dB corner | at most 10 | 1.4113 | Hz | ff_hot | 0.010341 | 1.4113 | met on the schematic |
| low-pass -3 dB corner at the default bias pin current | at least 5000, at most 15000 | 8158.3 | Hz | ss_hot | 8158.3 | 10240 | met on the schematic |
| input-referred noise from 10 Hz to 10 kHz, electrode noise excluded | at most 6 | 5.0148 | uVrms | ss_hot | 5.0148 | 5.0148 | met on the schematic |
| THD of a 2 mVpp, 1 kHz differential input | at most 1 | 0.031467 | % | ff_hot | 0.017709 | 0.031467 | met on the schematic |
| input-referred PSRR at 1 kHz, worst of 30 mismatch samples, no trim | at least 50 | 89.702 | dB | tt sample 21 | 89.702 | 121.57 | met on the schematic |
| supply power from 1.2 V, bias reference currents included | at most 26 | 15.975 | uW | tt | 15.975 | 15.975 | met on the schematic |
| noise_stretch | at most 4 | 5.0148 | uVrms | ss_hot | 5.0148 | 5.0148 | missed on the schematic (stretch) |
| psrr_stretch | at least 65 | 89.702 | dB | tt sample 21 | 89.702 | 121.57 | met on the schematic (stretch) |
| transient gain of a 1 kHz tone after power-up and the settle pulse, with logic ripple on the supply | at least 40, at most 46 | 43.242 | dB | tt | 43.242 | 43.242 | met on the schematic |
| transient gain of a 1 kHz tone after power-up and the settle pulse, with logic ripple on the supply | at least 40, at most 46 | 43.242 | dB | tt | 43.161 | 43.242 | met on the schematic |
| lna_dm_phase_margin | at least 45 | 104.77 | deg | ss_cold | 104.77 | 110.53 | met on the schematic |
| lna_cm_phase_margin | at least 45 | 77.868 | deg | ff_hot | 77.868 | 82.448 | met on the schematic |
| amp2_dm_phase_margin | at least 45 | 87.374 | deg | tt | 87.374 | 87.693 | met on the schematic |
| amp2_cm_phase_margin | at least 45 | 73.107 | deg | ff_hot | 73.107 | 77.38 | met on the schematic |
| from the supply ramp with the settle pulse until the supply current, the output common mode and the input-node common modes stay within 2 % of their operating-point values | at most 1000 | 300 | us | ss_hot | 200 | 300 | met on the schematic |
| midband gain of the SystemVerilog model against the transistors at the same corner | at most 0.5 | 0.21 | dB | ss_cold | 0.08 | 0.21 | met on the schematic |
| differential output offset 100 us after the settle pulse that follows a 100 mV biphasic artefact, against its level before | at most 10 | 0.074825 | mV | tt | 0.01179 | 0.074825 | met on the schematic |
| input-referred noise from 10 Hz to 10 kHz, electrode noise excluded, judged at every corner and not only at the slow one | at most 6 | 5.2872 | uVrms | ff_hot | 4.0623 | 5.2872 | met on the schematic |
| input-referred noise at ff, 1.08 V, 70 C | at most 6 | 5.2949 | uVrms | ff_hot vdd=1.08 | 5.2949 | 5.2949 | met on the schematic |
| smallest drain-source voltage above saturation over every current source and cascode of ota1, ota2, bias and lpf | at least 50 | 63.377 | mV | ff_hot | 63.377 | 83.788 | met on the schematic |
| stage-1 output common mode 1.5 ms after the supply ramp, against its operating point | at most 10 | 1.6016 | mV | ss_hot | 0.708 | 1.6016 | met on the schematic |
| largest difference from 0.1 Hz to 1 MHz between the closed-loop response of the loops bench's copy of both stages and the channel itself | at most 0.1 | 0.00013584 | dB | tt | 7.6234e-06 | 0.00013584 | met on the schematic |
| differential output offset at the operating point, as the settle switches leave it | at most 20 | 6.0531 | mV | ff_hot sample 23 | 0.0081027 | 6.0531 | met on the schematic |
| drain-source voltage above saturation of the stage-1 nmos cascodes | at least 50 | 67.387 | mV | ss_cold sample 7 | 67.387 | 85.62 | met on the schematic |
| common-mode rejection at 50 Hz through the electrodes | at least 70 | 72.65 | dB | ff_hot sample 27 | 72.65 | 87.498 | met on the schematic |
| common-mode rejection at 1 kHz through the electrodes | at least 70 | 74.75 | dB | ss_hot sample 9 | 74.75 | 109.4 | met on the schematic |
| cmrr_50hz_stretch | at least 82 | 72.65 | dB | ff_hot sample 27 | 72.65 | 87.498 | missed on the schematic (stretch) |
| cmrr_1khz_stretch | at least 82 | 74.75 | dB | ss_hot sample 9 | 74.75 | 109.4 | missed on the schematic (stretch) |
| open reset switch against its pseudo-resistor, 0.05 V across at the bottom of the 0.05 V to 0.25 V node window | at least 10 | 11.455 |  | ff_hot | 11.455 | 42.41 | met on the schematic |
