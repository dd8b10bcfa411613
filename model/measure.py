"""Icarus runs of the channel model and the figures measured on them."""

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from meas import lockin
from meas.waveform import MeasurementError, emit, read_table, run
from model.params import read_params

MODEL_DIR = Path(__file__).resolve().parent
MODEL = MODEL_DIR / "fieldpotential_amp.sv"
SAMPLE_NAMES = ("time", "input", "output", "outp", "outn")

# Icarus runs


def compile_bench(bench, run_dir, program, overrides=None):
    """iverilog -g2012 -I run_dir on the model and a bench of model/, with root parameters set by -P."""
    run_dir = Path(run_dir)
    if not (run_dir / "params.svh").is_file():
        raise MeasurementError(f"{run_dir}: no params.svh")
    command = ["iverilog", "-g2012", "-I", str(run_dir), "-o", str(program)]
    command += [f"-P{bench}.{name}={value}" for name, value in (overrides or {}).items()]
    command += [str(MODEL), str(MODEL_DIR / f"{bench}.sv")]
    _call(command, "iverilog")
    if not Path(program).is_file():
        raise MeasurementError(f"iverilog wrote no {program}")
    return Path(program)


def run_program(program, plusargs=()):
    """vvp on a compiled bench; its standard output."""
    return _call(["vvp", "-n", str(program), *[f"+{argument}" for argument in plusargs]], "vvp")


def _call(command, tool):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError(f"{tool} is not on PATH") from None
    if result.returncode != 0:
        raise MeasurementError(f"{tool} exited with {result.returncode}:\n{(result.stdout + result.stderr).strip()}")
    return result.stdout


def check_output(text):
    """The failure lines of a check_tb run; raises unless it ends on failures = 0."""
    counts = [line for line in text.splitlines() if line.startswith("failures = ")]
    if len(counts) != 1:
        raise MeasurementError(f"check_tb printed {len(counts)} 'failures = N' lines, expected one")
    try:
        count = int(counts[0].split("=", 1)[1])
    except ValueError:
        raise MeasurementError(f"check_tb: unparsed line: {counts[0]}") from None
    failures = [line for line in text.splitlines() if line.startswith("failure:")]
    if count != 0 or failures:
        raise MeasurementError(f"check_tb: {count} failures\n" + "\n".join(failures))
    return failures


class Model:
    """The model with the parameters of one run folder, compiled into work as each bench is asked for."""

    def __init__(self, run_dir, work):
        self.run_dir = Path(run_dir)
        self.work = Path(work)
        self.parameters = read_params(self.run_dir / "params.svh")
        self._programs = {}
        self._runs = 0

    def program(self, bench, **overrides):
        key = (bench, tuple(sorted(overrides.items())))
        if key not in self._programs:
            path = self.work / f"{bench}_{len(self._programs)}.vvp"
            self._programs[key] = compile_bench(bench, self.run_dir, path, overrides)
        return self._programs[key]

    def check(self):
        text = run_program(self.program("check_tb"))
        check_output(text)
        return text

    def record(self, step=None, noisy=True, **plusargs):
        """A tone_tb record; plusargs are frequency, amplitude, duration, settle, start and stimulus."""
        self._runs += 1
        path = self.work / f"samples_{self._runs}.txt"
        overrides = {"NOISY": int(noisy)}
        if step is not None:
            overrides["STEP_S"] = f"{step:.6e}"
        arguments = [f"{name}={value:.9e}" if isinstance(value, float) else f"{name}={value}"
                     for name, value in plusargs.items()]
        run_program(self.program("tone_tb", **overrides), [*arguments, f"out={path}"])
        samples = read_samples(path)
        path.unlink()
        return samples

    def tone_gain_db(self, frequency, amplitude, noisy=True, cycles=10):
        step, duration, start = tone_timing(self.parameters, frequency, cycles)
        samples = self.record(step, noisy, frequency=frequency, amplitude=amplitude, duration=duration,
                              start=start)
        return tone_gain_db(samples, frequency, cycles)


def tone_timing(parameters, frequency, cycles):
    """Step, duration and start of recording for a tone gain of whole cycles after the high-pass transient.

    The step is the fitted one within 64 to 2000 steps a cycle, and at most 1/2000 of a high-pass pole's period,
    since the held-input update reads that pole's gain high by about pi pole step. It is kept on an even number
    of picoseconds so that half steps stay exact. A release at the tone's zero crossing starts a transient at
    each high-pass pole of about pole/frequency of the tone; we wait until each is down to 1e-3 of the tone.
    """
    highpass = [parameters["STAGE1_HIGHPASS_HZ"], parameters["STAGE2_HIGHPASS_HZ"]]
    step = min(max(parameters["TIMESTEP_S"], 1.0 / (2000.0 * frequency)), 1.0 / (64.0 * frequency),
               1.0 / (2000.0 * max(highpass)))
    step = max(2, round(step / 2e-12)) * 2e-12
    lowpass = [parameters["STAGE1_LOWPASS_HZ"], parameters["STAGE2_LOWPASS_HZ"],
               parameters["LPF_HZ_PER_AMPERE"] * parameters["ILPF_NOMINAL"]]
    wait = max([2.0 / frequency, 20.0 / (2 * math.pi * min(lowpass))]
               + [max(0.0, math.log(1e3 * pole / frequency)) / (2 * math.pi * pole) for pole in highpass])
    duration = 200e-6 + wait + cycles / frequency
    start = max(0.0, duration - (cycles + 1) / frequency)
    return step, duration, start


# sample files


def read_samples(path):
    """Columns of a tone_tb record by name; every line must hold five finite numbers."""
    table = read_table(Path(path).resolve())
    if tuple(table) != SAMPLE_NAMES:
        raise MeasurementError(f"{path}: header is not '{' '.join(SAMPLE_NAMES)}'")
    return table


# figures


def tone_gain_db(samples, frequency, cycles=10):
    return lockin.gain_db(samples["time"], samples["input"], samples["output"], frequency, cycles)


def response(parameters, frequency, ilpf=None):
    """Complex gain from the parameters: the three stage gains, two high-pass and three low-pass poles."""
    s = 1j * np.asarray(frequency, dtype=float)
    lpf_hz = parameters["LPF_HZ_PER_AMPERE"] * (parameters["ILPF_NOMINAL"] if ilpf is None else ilpf)
    gain = parameters["STAGE1_GAIN"] * parameters["LPF_GAIN"] * parameters["STAGE2_GAIN"]
    for pole in (parameters["STAGE1_HIGHPASS_HZ"], parameters["STAGE2_HIGHPASS_HZ"]):
        gain = gain * (s / pole) / (1 + s / pole)
    for pole in (parameters["STAGE1_LOWPASS_HZ"], lpf_hz, parameters["STAGE2_LOWPASS_HZ"]):
        gain = gain / (1 + s / pole)
    return gain


def expected_gain_db(parameters, frequency, ilpf=None):
    return 20 * np.log10(np.abs(response(parameters, frequency, ilpf)))


def corner_frequency(frequency, gain_db, edge, start_hz=None, drop_db=10 * math.log10(2)):
    """Where the gain first falls drop_db below its value at start_hz (default: the peak), going up or down.

    edge is "upper" or "lower"; the crossing is interpolated linearly in dB against log frequency.
    """
    if edge not in ("upper", "lower"):
        raise MeasurementError(f"edge {edge!r} is neither upper nor lower")
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or len(frequency) < 2:
        raise MeasurementError("need at least two gains, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db)) and np.all(frequency > 0)):
        raise MeasurementError("frequencies and gains must be finite, frequencies positive")
    order = np.argsort(frequency)
    frequency, gain_db = frequency[order], gain_db[order]
    if np.any(np.diff(frequency) == 0):
        raise MeasurementError("a frequency appears twice")

    start = int(np.argmax(gain_db)) if start_hz is None else int(np.argmin(np.abs(np.log(frequency / start_hz))))
    level = gain_db[start] - drop_db
    indices = range(start + 1, len(frequency)) if edge == "upper" else range(start - 1, -1, -1)
    previous = start
    for index in indices:
        if gain_db[index] < level:
            weight = (gain_db[previous] - level) / (gain_db[previous] - gain_db[index])
            return float(np.exp(np.log(frequency[previous])
                                + weight * (np.log(frequency[index]) - np.log(frequency[previous]))))
        previous = index
    side = "above" if edge == "upper" else "below"
    raise MeasurementError(f"no {drop_db:.2f} dB drop {side} {frequency[start]:.4g} Hz")


def noise_density(time, value, low, high):
    """Median one-sided density, V/sqrt(Hz), over low to high Hz: Welch, Hann windows, half overlap.

    The segment is the longest that gives 32 segments; the band must hold 8 of its bins.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 64:
        raise MeasurementError("a noise record needs at least 64 samples")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasurementError("the record is not sampled uniformly")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the record holds a value that is not finite")
    rate = 1.0 / step
    if not 0 < low < high <= rate / 2:
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz is not inside 0 to {rate / 2:.4g} Hz")

    length = 2 ** int(math.floor(math.log2(2 * len(value) / 33)))
    if rate / length > (high - low) / 8:
        raise MeasurementError(f"{len(value)} samples are too few to resolve {low:.4g} to {high:.4g} Hz")
    window = np.hanning(length)
    starts = range(0, len(value) - length + 1, length // 2)
    power = np.mean([np.abs(np.fft.rfft(window * (value[begin:begin + length]
                                                  - np.mean(value[begin:begin + length])))) ** 2
                     for begin in starts], axis=0)
    power *= 2.0 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(length, step)
    band = power[(frequency >= low) & (frequency <= high)]

    # a bin averaged over K segments is chi-squared with about 2K degrees; its median sits below its mean
    degrees = 2 * len(starts)
    return math.sqrt(np.median(band) / (1 - 2 / (9 * degrees)) ** 3)


# command line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="run check_tb on DIR/params.svh")
    check.add_argument("run_dir", metavar="DIR")
    tone = commands.add_parser("tone", help="gain of a differential tone through tone_tb")
    tone.add_argument("run_dir", metavar="DIR")
    tone.add_argument("--frequency", type=float, default=1e3)
    tone.add_argument("--amplitude", type=float, default=1e-3, help="differential amplitude, V")
    tone.add_argument("--no-noise", action="store_true", help="set NOISE_WHITE to 0")
    for command in (check, tone):
        command.add_argument("--work", help="folder for the compiled benches and records (default: a temporary one)")
    options = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as temporary:
        work = Path(options.work or temporary)
        work.mkdir(parents=True, exist_ok=True)
        model = Model(options.run_dir, work)
        if options.command == "check":
            print(model.check(), end="")
        else:
            emit("model_gain_db", model.tone_gain_db(options.frequency, options.amplitude, not options.no_noise))


if __name__ == "__main__":
    run(main, sys.argv[1:])
