"""Model bench: block simulations at one corner, the fit, and the model's gain in Icarus against the transistors."""

import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas.waveform import MeasurementError, column, emit, read_table
from model import fit
from model.params import write_svh

FREQUENCY = 1e3
TONE_AMPLITUDE = 1e-3

# stage-2 overdrive, a side, for the swing that the outputs reach
SWING_DRIVE = 0.3

INSTANCES = ("xbias", "xlna", "xlpf", "xamp")

# The fit sweeps down to 10 uHz, where the benches' 1e15 H anchors are only 6e10 Ohm, far below the
# pseudo-resistors at 0 C; 1e21 H is 6e16 Ohm there and still a short for the operating point.
ANCHOR_HENRY = 1e21


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the bench runs under signoff")
    return value


def bench_include(root, name, present):
    """A shared bench include, keeping only what names instances of xdut that this deck holds."""
    kept = []
    for line in (root / "benches" / "include" / name).read_text().splitlines():
        if line.startswith(".nodeset"):
            entries = [entry for entry in line.split()[1:] if _present(entry, present)]
            if entries:
                kept.append(".nodeset " + " ".join(entries))
        elif line.startswith("*") or _present(line, present):
            kept.append(line)
    return "\n".join(kept)


def _present(text, present):
    return all(name in present for name in re.findall(r"xdut\.(x\w+)", text))


def deck(title, header, netlist, root, present, body, control, ramp=False, shift_guess=True):
    """An ngspice deck on the cells of this corner; ramp starts a transient from the supply ramp instead of an op.

    shift_guess=False leaves out the first guess for ota1's level shift (see solve)."""
    parents = {"xlna": "lna", "xamp": "amp2"}
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {root}/cells/{parents[name]}.spice" for name in ("xlna", "xamp") if name in present]
    names = ["supply.sp", "wells_def.sp", "wells.sp"]
    names += ["power_up.sp"] if ramp else ["settle_low.sp", "anchor_def.sp", "anchor.sp", "guess.sp"]
    if not ramp and shift_guess:
        names.append("guess_shift.sp")
    if "xlna" in present:
        names.append("electrode.sp")
    # after the includes, so that the body's parameters take over theirs
    lines += [bench_include(root, name, present) for name in names]
    lines.append(body)
    if not ramp:
        lines.append(f".param anchor_henry={ANCHOR_HENRY:g}")
        if "vsup " not in body:
            lines.append("vsup vsrc 0 dc {vdd}")
    if ramp:
        lines += [".option method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames"]
    else:
        lines += [
            "* the pseudo-resistors are near 1e12 Ohm, so gmin sits well below their conductance, and every",
            "* node has 1e15 Ohm to ground for the well junctions, as in the channel's other benches; after 50",
            "* iterations Newton steps gmin at once, and with the guess for ota1's level shift the channel's",
            "* operating point at tt takes 30 s, where without both it ran past 10 minutes",
            ".option gmin=1e-15 rshunt=1e15 itl1=50",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "op",
            _operating_point_check(present),
        ]
    lines += [control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _operating_point_check(present):
    # a transient fallback leaves X far from its return; refuse it
    terms = []
    if "xlna" in present:
        terms.append("abs(v(xdut.xlna.xp)-v(xdut.xlna.shn))")
    if "xamp" in present:
        terms.append("abs(v(xdut.xamp.x2p)-v(xdut.xamp.shn))")
    if not terms:
        return ""
    return "\n".join([
        f"let x_error = {' + '.join(terms)}",
        "if x_error > 0.02",
        '  echo "Error: no dc operating point: X and X2 lie $&x_error V from their returns"',
        "end",
    ])


def run_ngspice(directory, name, text):
    path = directory / f"{name}.sp"
    path.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=stream,
                                stderr=subprocess.STDOUT)
    return checked(log, name, result.returncode)


def checked(log, name, returncode):
    """The output of a finished ngspice run, or an error for its exit status or a line of error."""
    output = log.read_text()
    if returncode != 0:
        raise MeasurementError(f"ngspice exited with {returncode} on {name}.sp (see {log})")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise MeasurementError(f"{name}.sp: {line.strip()}")
    return output


def solve(directory, name, make):
    """Runs a deck that starts from an operating point twice at once, with and without the guess for ota1's
    level shift, and takes the first run that ends without an error.

    make(shift_guess) returns the deck's text. With the guess the whole-channel deck found its operating point
    at tt in 30 s and none at ff_hot in 15 minutes; without it, none at tt in 20 minutes and one at ff_hot in
    17 s. Each run has its own folder, NAME.guess or NAME.noguess, whose files the winner moves up, so its
    NAME.sp and NAME.log tell which one it was; the other is stopped and its folder kept.
    """
    runs = {}
    errors = []
    try:
        for guess in (True, False):
            folder = directory / f"{name}.{'guess' if guess else 'noguess'}"
            folder.mkdir(exist_ok=True)
            (folder / f"{name}.sp").write_text(make(guess))
            stream = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            runs[folder] = (process, stream)
        while runs:
            for folder, (process, stream) in list(runs.items()):
                if process.poll() is None:
                    continue
                stream.close()
                del runs[folder]
                try:
                    output = checked(folder / f"{name}.log", name, process.returncode)
                except MeasurementError as error:
                    errors.append(f"{folder.name}: {error}")
                    continue
                for path in folder.iterdir():
                    path.replace(directory / path.name)
                return output
            time.sleep(0.2)
    finally:
        for process, stream in runs.values():
            process.kill()
            process.wait()
            stream.close()
    raise MeasurementError(f"{name}.sp failed with and without the guess: " + "; ".join(errors))


def printed(output, name):
    """A figure that the deck printed once, by echo ("name = value") or by meas ("name  =  value at= ...")."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def response(directory, name, signal):
    table = read_table(directory / name)
    frequency = column(table, "frequency")
    return np.real(frequency), column(table, signal)


# decks

CHANNEL = """
.param noisy=0 acin=1 acsupply=0
vsup vsrc 0 dc {vdd} ac {acsupply}
vsig sig 0 dc 0 ac {acin}
.include ROOT/benches/include/load.sp
xdut inp inn outp outn iref ilpf settle vddc 0 channel
"""

CHANNEL_CONTROL = """
let s1cm = (v(xdut.s1p)+v(xdut.s1n))/2
let fcm = (v(xdut.fp)+v(xdut.fn))/2
let outcm = (v(outp)+v(outn))/2
echo "s1cm = $&s1cm"
echo "fcm = $&fcm"
echo "outcm = $&outcm"
let ilpf_a = @iilpf[dc]
let iref_a = @iiref[dc]
echo "ilpf_a = $&ilpf_a"
echo "iref_a = $&iref_a"

* whole channel
ac dec 20 10u 1meg
let channel = v(outp)-v(outn)
wrdata channel_ac.dat channel

* every generator, to name each block's share
noise v(outp,outn) vsig dec 10 1 100k 1
setplot noise1
set filetype=ascii
write noise.raw

* supply to the outputs
alterparam acin=0
alterparam acsupply=1
reset
ac dec 10 100 10k
let supply_differential = v(outp)-v(outn)
let supply_common = (v(outp)+v(outn))/2
wrdata supply_ac.dat supply_differential supply_common
"""

STAGE1 = """
.subckt stage1_fixture inp inn iref ilpf settle vdd vss
xbias iref ib1 ib2 vdd vss bias
xlna inp inn s1p s1n ib1 settle vdd vss lna
* next stage as the load
xlpf s1p s1n fp fn ilpf vdd vss lpf
.ends stage1_fixture
vsig sig 0 dc 0 ac 1
xdut inp inn iref ilpf settle vddc 0 stage1_fixture
"""

STAGE1_CONTROL = """
ac dec 20 10u 1meg
let stage1 = v(xdut.s1p)-v(xdut.s1n)
wrdata stage1_ac.dat stage1
"""

LPF = """
.subckt lpf_fixture s1p s1n outp outn iref ilpf settle vdd vss
xbias iref ib1 ib2 vdd vss bias
xlpf s1p s1n fp fn ilpf vdd vss lpf
* next stage as the load
xamp fp fn outp outn ib2 settle vdd vss amp2
.ends lpf_fixture
* stage-1 outputs at their common mode, through 1 kOhm
vdrivep drivep 0 dc COMMON ac 0.5
vdriven driven 0 dc COMMON ac 0.5 180
rdrivep drivep s1p 1k
rdriven driven s1n 1k
.include ROOT/benches/include/load.sp
xdut s1p s1n outp outn iref ilpf settle vddc 0 lpf_fixture
"""

LPF_CONTROL = """
ac dec 20 1 1meg
let lpf = (v(xdut.fp)-v(xdut.fn))/(v(s1p)-v(s1n))
wrdata lpf_ac.dat lpf

* twice the pin current, for the pole's proportion to it
let ilpf_a = @iilpf[dc]
let ilpf_double = 2*ilpf_a
alter @iilpf[dc] = ilpf_double
op
ac dec 20 1 1meg
let lpf_double = (v(xdut.fp)-v(xdut.fn))/(v(s1p)-v(s1n))
wrdata lpf_double_ac.dat lpf_double
"""

STAGE2 = """
.subckt stage2_fixture fp fn outp outn iref settle vdd vss
xbias iref ib1 ib2 vdd vss bias
xamp fp fn outp outn ib2 settle vdd vss amp2
.ends stage2_fixture
* the lpf is not in this deck; its pin current goes to ground
rilpf ilpf 0 1meg
* lpf outputs at their common mode, through 1 kOhm
vdrivep drivep 0 dc COMMON ac 0.5 SINEP
vdriven driven 0 dc COMMON ac 0.5 180 SINEN
rdrivep drivep fp 1k
rdriven driven fn 1k
.include ROOT/benches/include/load.sp
xdut fp fn outp outn iref settle vddc 0 stage2_fixture
"""

STAGE2_CONTROL = """
ac dec 20 10u 1meg
let stage2 = (v(outp)-v(outn))/(v(fp)-v(fn))
wrdata stage2_ac.dat stage2
"""

# from the supply ramp and settle pulse, as the transient benches start; the sine starts at 1 ms
SWING_CONTROL = """
tran 1u 4m 0 2u
meas tran output_high max v(outp) from=3m to=4m
meas tran output_low min v(outp) from=3m to=4m
meas tran output_high_n max v(outn) from=3m to=4m
meas tran output_low_n min v(outn) from=3m to=4m
"""


def fit_corner(directory, root, header, netlist):
    """Runs the block decks and returns the model's parameters and the transistor figures."""

    def build(title, present, body, control, common=None, ramp=False, shift_guess=True):
        body = body.replace("ROOT", str(root))
        if common is not None:
            body = body.replace("COMMON", f"{common:.6f}")
        sine = ("", "") if not ramp else (f"sin({common:.6f} {SWING_DRIVE:g} 1k 1m)",
                                          f"sin({common:.6f} {-SWING_DRIVE:g} 1k 1m)")
        body = body.replace("SINEP", sine[0]).replace("SINEN", sine[1])
        return deck(title, header, netlist, root, present, body, control, ramp, shift_guess)

    # whole channel
    output = solve(directory, "channel", lambda guess: build(
        "model fit: whole channel", INSTANCES + ("channel",),
        f".include {root}/cells/channel.spice" + CHANNEL, CHANNEL_CONTROL, shift_guess=guess))
    stage1_common = printed(output, "s1cm")
    lpf_common = printed(output, "fcm")
    output_common = printed(output, "outcm")
    ilpf = printed(output, "ilpf_a")
    iref = printed(output, "iref_a")
    frequency, channel = response(directory, "channel_ac.dat", "channel")
    transistor_gain = abs(fit.at(frequency, channel, FREQUENCY))

    noise_table = fit.read_ascii_raw(directory / "noise.raw")
    density = fit.noise_by_block(noise_table)
    (directory / "noise.raw").unlink()
    white, corner = fit.noise(density["frequency_hz"], density["total"])

    supply_frequency, supply_differential = response(directory, "supply_ac.dat", "supply_differential")
    _, supply_common = response(directory, "supply_ac.dat", "supply_common")
    supply_differential = fit.at(supply_frequency, supply_differential, FREQUENCY)
    supply_common = fit.at(supply_frequency, supply_common, FREQUENCY)

    # blocks
    solve(directory, "stage1", lambda guess: build("model fit: stage 1 loaded by the lpf", ("xbias", "xlna", "xlpf"),
                                                   STAGE1, STAGE1_CONTROL, shift_guess=guess))
    stage1 = fit.stage(*response(directory, "stage1_ac.dat", "stage1"), midband_hz=FREQUENCY)

    run_ngspice(directory, "lpf", build("model fit: lpf loaded by stage 2", ("xbias", "xlpf", "xamp"),
                                        LPF, LPF_CONTROL, stage1_common))
    lpf = fit.stage(*response(directory, "lpf_ac.dat", "lpf"), highpass=False, midband_hz=FREQUENCY)
    lpf_double = fit.stage(*response(directory, "lpf_double_ac.dat", "lpf_double"), highpass=False,
                           midband_hz=FREQUENCY)

    run_ngspice(directory, "stage2", build("model fit: stage 2 loaded by the sampling capacitors",
                                           ("xbias", "xamp"), STAGE2, STAGE2_CONTROL, lpf_common))
    stage2 = fit.stage(*response(directory, "stage2_ac.dat", "stage2"), midband_hz=FREQUENCY)
    output = run_ngspice(directory, "swing", build("model fit: stage 2 overdriven after power-up",
                                                   ("xbias", "xamp"), STAGE2, SWING_CONTROL, lpf_common, ramp=True))
    output_high = max(printed(output, "output_high"), printed(output, "output_high_n"))
    output_low = min(printed(output, "output_low"), printed(output, "output_low_n"))

    parameters = {
        "STAGE1_GAIN": stage1["gain"],
        "STAGE1_HIGHPASS_HZ": stage1["highpass_hz"],
        "STAGE1_LOWPASS_HZ": stage1["lowpass_hz"],
        "LPF_GAIN": lpf["gain"],
        "LPF_HZ_PER_AMPERE": lpf["lowpass_hz"] / ilpf,
        "STAGE2_GAIN": stage2["gain"],
        "STAGE2_HIGHPASS_HZ": stage2["highpass_hz"],
        "STAGE2_LOWPASS_HZ": stage2["lowpass_hz"],
        "NOISE_WHITE": white,
        "NOISE_CORNER_HZ": corner,
        "SUPPLY_NOMINAL": float(environment("SIGNOFF_VDD")),
        "SUPPLY_GAIN_DIFFERENTIAL": _signed(supply_differential),
        "SUPPLY_GAIN_COMMON": _signed(supply_common),
        "OUTPUT_COMMON_MODE": output_common,
        "OUTPUT_LOW": output_low,
        "OUTPUT_HIGH": output_high,
        "IREF_NOMINAL": iref,
        "ILPF_NOMINAL": ilpf,
    }
    figures = {
        "transistor_gain_db": 20 * math.log10(transistor_gain),
        "stage1_gain_db": 20 * math.log10(abs(stage1["gain"])),
        "stage1_highpass_hz": stage1["highpass_hz"],
        "stage1_lowpass_khz": stage1["lowpass_hz"] / 1e3,
        "lpf_gain_db": 20 * math.log10(abs(lpf["gain"])),
        "lpf_khz": lpf["lowpass_hz"] / 1e3,
        "lpf_tracking": lpf_double["lowpass_hz"] / (2 * lpf["lowpass_hz"]),
        "stage2_gain_db": 20 * math.log10(abs(stage2["gain"])),
        "stage2_highpass_hz": stage2["highpass_hz"],
        "stage2_lowpass_khz": stage2["lowpass_hz"] / 1e3,
        "noise_white_nv": white * 1e9,
        "noise_corner_hz": corner,
        "fit_noise_uvrms": 1e6 * white * math.sqrt((10e3 - 10) + corner * math.log(1e3)),
        "supply_differential_db": 20 * math.log10(abs(supply_differential)),
        "output_swing_v": output_high - output_low,
        "fit_error_db": max(stage1["worst_error_db"], lpf["worst_error_db"], stage2["worst_error_db"]),
    }
    records = {"channel_ac": (frequency, channel), "noise_density": density}
    return parameters, figures, records


def _signed(value):
    return math.copysign(abs(value), value.real)


def write_records(directory, parameters, figures, records, source):
    frequency, channel = records["channel_ac"]
    with open(directory / "channel_ac.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "gain_db", "phase_deg"])
        for point, value in zip(frequency, channel):
            writer.writerow([f"{point:.6g}", f"{20 * math.log10(abs(value)):.6g}",
                             f"{math.degrees(np.angle(value)):.6g}"])

    density = records["noise_density"]
    names = ["frequency_hz", "total"] + [block for block, _ in fit.BLOCKS] + ["rest"]
    with open(directory / "noise_density.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for index in range(len(density["frequency_hz"])):
            writer.writerow([f"{density[name][index]:.6g}" for name in names])

    summary = {
        "corner": environment("SIGNOFF_CORNER"),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "run": source,
        "generator": "model/bench.py",
        "parameters": parameters,
        "figures": figures,
    }
    (directory / "params.json").write_text(json.dumps(summary, indent=2) + "\n")
    write_svh(parameters, directory / "params.svh", source)


def model_gain_db(directory):
    """The model's gain of a 1 kHz tone in Icarus, with the fitted parameters."""
    result = subprocess.run([sys.executable, "-m", "model.measure", "tone", str(directory),
                             "--frequency", f"{FREQUENCY:g}", "--amplitude", f"{TONE_AMPLITUDE:g}"],
                            capture_output=True, text=True)
    (directory / "tone.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model's tone run failed (see {directory / 'tone.log'})")
    return printed(result.stdout, "model_gain_db")


def model_check(directory):
    """The self-checking testbench on the fitted parameters; every failure is also a failure of the bench."""
    result = subprocess.run([sys.executable, "-m", "model.measure", "check", str(directory)],
                            capture_output=True, text=True)
    (directory / "check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model's check failed (see {directory / 'check.log'})")


def main():
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    root = Path.cwd()

    parameters, figures, records = fit_corner(directory, root, header, netlist)
    write_records(directory, parameters, figures, records, str(directory.relative_to(root))
                  if directory.is_relative_to(root) else str(directory))
    model = model_gain_db(directory)
    model_check(directory)

    for name, value in figures.items():
        emit(name, value)
    emit("model_gain_db", model)
    emit("gain_error_db", abs(model - figures["transistor_gain_db"]))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"error: model bench failed: {error}")
        sys.exit(1)
