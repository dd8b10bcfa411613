include = "signoff/channel.limits.toml"

[library]
cells = ["bias", "lna_core", "ota1", "pseudores", "lpf", "ota2"]
schematic = "cells/{cell}.spice"

# drawn; every bench simulates its extracted netlist (make gds builds it)
[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"

[spice]
# the pseudo-resistor nodes need many Newton steps to a dc solution
options = "itl1=2000"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = "python3 -m meas.thd thd.dat --signal 'v(outp)-v(outn)' --frequency 1e3 --cycles 4"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 -m meas.lockin function.dat --stimulus 'v(sig)' --response 'v(outp)-v(outn)' --frequency 1e3 --cycles 10"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 -m meas.settle startup.dat --pair supply:supply_ref --pair outcm:outcm_ref --pair xcm:xcm_ref --pair x2cm:x2cm_ref --period 10e-6 --tolerance 0.02 --hold 100e-6"

# the startup deck again without its settling script, whose figures a run that never settles would void
[[bench]]
name = "commonmode"
deck = "benches/startup.sp"

[[bench]]
name = "loops"
deck = "benches/loops.sp"
post = "python3 -m meas.loopgain --loop lna_dm_pm_deg=lna_dm_tv:lna_dm_ti --loop lna_cm_pm_deg=lna_cm_tv:lna_cm_ti --loop amp2_dm_pm_deg=amp2_dm_tv_connected:amp2_dm_ti_connected,amp2_dm_tv_open:amp2_dm_ti_open --loop amp2_cm_pm_deg=amp2_cm_tv_connected:amp2_cm_ti_connected,amp2_cm_tv_open:amp2_cm_ti_open"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "artefact"
deck = "benches/artefact.sp"
# the offset is far below a millivolt when the channel recovers
as_printed = ["offset_mv"]

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"
# the offset is far below a millivolt without mismatch
as_printed = ["offset_mv"]

[[bench]]
name = "pseudores"
deck = "benches/pseudores.sp"
# the offset of a is well under a millivolt at ff_hot
as_printed = ["offset_mv"]

# Own rows

[[spec]]
name = "artefact_recovery"
figure = "artefact.offset_mv"
max = 10
unit = "mV"
about = "differential output offset 100 us after the settle pulse that follows a 100 mV biphasic artefact, against its level before"

[[spec]]
name = "noise_every_corner"
figure = "noise.noise_uvrms"
max = 6
unit = "uVrms"
about = "input-referred noise from 10 Hz to 10 kHz, electrode noise excluded, judged at every corner and not only at the slow one"

[[spec]]
name = "noise_ff_lowv"
figure = "noise.noise_uvrms"
max = 6
unit = "uVrms"
corners = ["ff_hot"]
at = {vdd = 1.08}
reason = "fast transistors at 70 C on the lowest supply, where the pseudo-resistors are lowest"
about = "input-referred noise at ff, 1.08 V, 70 C"

[[spec]]
name = "headroom"
figure = "headroom.headroom_mv"
min = 50
unit = "mV"
about = "smallest drain-source voltage above saturation over every current source and cascode of ota1, ota2, bias and lpf"

[[spec]]
name = "lna_startup_cm"
figure = "commonmode.lna_cm_error_mv"
max = 10
unit = "mV"
about = "stage-1 output common mode 1.5 ms after the supply ramp, against its operating point"

[[spec]]
name = "loops_copy"
figure = "loops.copy_error_db"
max = 0.1
unit = "dB"
about = "largest difference from 0.1 Hz to 1 MHz between the closed-loop response of the loops bench's copy of both stages and the channel itself"

# Mismatch, 30 fixed-seed samples

[[spec]]
name = "output_offset"
figure = "mismatch.offset_mv"
max = 20
unit = "mV"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot"]
reason = "mismatch is sampled at every corner, not only at the typical one"
about = "differential output offset at the operating point, as the settle switches leave it"

[[spec]]
name = "lna_cascode_margin"
figure = "mismatch.cascode_margin_mv"
min = 50
unit = "mV"
samples = 30
corners = ["ss_cold"]
reason = "the stage-1 output common mode is lowest, and the cascodes closest to triode, with slow transistors at 0 C and 1.08 V"
about = "drain-source voltage above saturation of the stage-1 nmos cascodes"

[[spec]]
name = "cmrr_50hz"
figure = "mismatch.cmrr_50hz_db"
min = 70
unit = "dB"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot"]
reason = "mismatch is sampled at every corner, not only at the typical one"
about = "common-mode rejection at 50 Hz through the electrodes"

[[spec]]
name = "cmrr_1khz"
figure = "mismatch.cmrr_1khz_db"
min = 70
unit = "dB"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot"]
reason = "mismatch is sampled at every corner, not only at the typical one"
about = "common-mode rejection at 1 kHz through the electrodes"

[[spec]]
name = "cmrr_50hz_stretch"
figure = "mismatch.cmrr_50hz_db"
min = 82
unit = "dB"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot"]
reason = "mismatch is sampled at every corner, not only at the typical one"
stretch = true

[[spec]]
name = "cmrr_1khz_stretch"
figure = "mismatch.cmrr_1khz_db"
min = 82
unit = "dB"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot"]
reason = "mismatch is sampled at every corner, not only at the typical one"
stretch = true

[[spec]]
name = "reset_switch_ratio"
figure = "pseudores.switch_ratio"
min = 10
cell = "pseudores"
about = "open reset switch against its pseudo-resistor, 0.05 V across at the bottom of the 0.05 V to 0.25 V node window"

# Planted faults

[[fault]]
name = "cmfb_sense_inverted"
patch = "tests/faults/cmfb_sense_inverted.patch"
fails = "spec:lna_startup_cm"

[[fault]]
name = "c3_wrong_output"
patch = "tests/faults/c3_wrong_output.patch"
build = "make gds"
fails = "spec:gain"
