"""Long records of the channel model for one fitted corner: response, THD limit and a field-potential second."""

import argparse
import json
import math
import sys
import tempfile
import time as clock
from pathlib import Path

import numpy as np

from meas.thd import thd_percent
from meas.waveform import MeasurementError, run
from model.measure import Model, expected_gain_db, tone_timing
from model.params import read_params

GENERATOR = "model/records.py"
RESPONSE_HZ = 10.0 ** np.arange(-1.0, 5.0 + 1e-9, 0.2)
RESPONSE_AMPLITUDE = 1e-3
THD_HZ = 1e3
THD_CYCLES = 4
FIELD_DURATION_S = 1.0
FIELD_SEED = 20


def thd_limit(thd_of, low, high, target=1.0, ratio=1.25, iterations=12):
    """Smallest amplitude at which thd_of(amplitude) reaches target percent: a geometric sweep, then bisection."""
    below, above = None, low
    while thd_of(above) < target:
        below, above = above, above * ratio
        if above > high:
            raise MeasurementError(f"THD stays under {target} % up to {high:.4g}")
    if below is None:
        raise MeasurementError(f"THD is already {target} % or more at {low:.4g}")
    for _ in range(iterations):
        middle = math.sqrt(below * above)
        if thd_of(middle) < target:
            below = middle
        else:
            above = middle
    return math.sqrt(below * above)


def field_potential(rate, duration, seed=FIELD_SEED, spikes=40):
    """A differential electrode signal: slow field components and about 100 uV spikes 1 ms wide; spike times."""
    rng = np.random.default_rng(seed)
    time = np.arange(round(duration * rate)) / rate
    value = np.zeros_like(time)
    for frequency, amplitude in [(1.3, 250e-6), (4.7, 180e-6), (9.5, 120e-6), (17.0, 80e-6), (28.0, 50e-6)]:
        value += amplitude * np.sin(2 * math.pi * frequency * time + rng.uniform(0, 2 * math.pi))

    # spikes at least 10 ms apart, each a Ricker wavelet whose negative peak is 100 uV
    times = []
    while len(times) < spikes:
        candidate = rng.uniform(0.02, duration - 0.02)
        if all(abs(candidate - other) >= 10e-3 for other in times):
            times.append(candidate)
    times = np.sort(np.array(times))
    width = 0.25e-3
    for centre in times:
        near = np.abs(time - centre) < 4 * width
        ratio = (time[near] - centre) / width
        value[near] -= 100e-6 * (1 - ratio ** 2) * np.exp(-ratio ** 2 / 2)
    return time, value, times


def band_pass(value, rate, low, high):
    spectrum = np.fft.rfft(value - np.mean(value))
    frequency = np.fft.rfftfreq(len(value), 1.0 / rate)
    spectrum[(frequency < low) | (frequency > high)] = 0
    return np.fft.irfft(spectrum, len(value))


def count_spikes(time, value, low=300.0, high=5e3, threshold=5.0, dead_time=2e-3, guard=10e-3):
    """Events whose 300 Hz to 5 kHz band leaves threshold times the noise (median-estimated) in either sign.

    The FFT filter wraps the record round, so we count nothing within guard of either end.
    """
    rate = 1.0 / float(np.mean(np.diff(time)))
    filtered = band_pass(value, rate, low, high)
    level = threshold * np.median(np.abs(filtered)) / 0.6745
    inside = (time >= time[0] + guard) & (time <= time[-1] - guard)
    over = np.nonzero((np.abs(filtered) > level) & inside)[0]
    count, last = 0, -math.inf
    for index in over:
        if time[index] - last > dead_time:
            count += 1
        last = time[index]
    return count


def response(model):
    gains = [model.tone_gain_db(frequency, RESPONSE_AMPLITUDE, noisy=False) for frequency in RESPONSE_HZ]
    return {"frequency_hz": [float(f"{value:.6g}") for value in RESPONSE_HZ],
            "gain_db": [round(value, 4) for value in gains]}


def thd_input_mvpp(model):
    step, duration, start = tone_timing(model.parameters, THD_HZ, THD_CYCLES)

    def thd_of(amplitude):
        samples = model.record(step, noisy=False, frequency=THD_HZ, amplitude=amplitude, duration=duration,
                               start=start)
        return thd_percent(samples["time"], samples["output"], THD_HZ, THD_CYCLES)

    # below the output clip the THD is nil, so the sweep starts a decade under it
    midband = abs(model.parameters["STAGE1_GAIN"] * model.parameters["LPF_GAIN"] * model.parameters["STAGE2_GAIN"])
    swing = 2 * (model.parameters["OUTPUT_HIGH"] - model.parameters["OUTPUT_LOW"])
    amplitude = thd_limit(thd_of, 0.1 * swing / midband, 10 * swing / midband)
    return round(2e3 * amplitude, 4)


def field_record(model, work):
    step = model.parameters["TIMESTEP_S"]
    time, value, spikes = field_potential(1.0 / step, FIELD_DURATION_S)
    stimulus = Path(work) / "field_potential.txt"
    stimulus.write_text("input\n" + "\n".join(f"{sample:.9e}" for sample in value) + "\n")
    settle = 200e-6
    samples = model.record(noisy=True, settle=settle, stimulus=stimulus)
    played = samples["time"] > settle + 0.5 * step
    if np.count_nonzero(played) != len(value):
        raise MeasurementError(f"the bench played {np.count_nonzero(played)} of {len(value)} stimulus samples")
    output = samples["output"][played]
    figures = {
        "duration_s": FIELD_DURATION_S,
        "spikes_in": int(len(spikes)),
        "spikes_found_in_output": count_spikes(time, output),
        "input_peak_to_peak_uv": round(1e6 * float(np.ptp(value)), 2),
        "output_peak_to_peak_mv": round(1e3 * float(np.ptp(output)), 3),
        "output_rms_mv": round(1e3 * float(np.std(output)), 3),
    }
    return figures, time, value, output


def plot_response(path, record, parameters):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(-1.5, 5.5, 300)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.semilogx(frequency, expected_gain_db(parameters, frequency), color="0.6", linewidth=1,
                  label="from the parameters")
    axes.semilogx(record["response"]["frequency_hz"], record["response"]["gain_db"], "o", color="C0",
                  markersize=3.5, label="model tones in Icarus")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Model response, {record['corner']}, fit {record['fit_run']}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_field_potential(path, record, time, value, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # every tenth sample keeps a 1 ms spike at 100 points and the file small
    keep = slice(None, None, max(1, len(time) // 100000))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=90, sharex=True)
    upper.plot(time[keep], 1e6 * value[keep], color="C0", linewidth=0.4)
    upper.set_ylabel("input (uV)")
    lower.plot(time[keep], 1e3 * output[keep], color="C3", linewidth=0.4)
    lower.set_ylabel("output (mV)")
    lower.set_xlabel("time (s)")
    figures = record["field_potential"]
    upper.set_title(f"Model field potential, {record['corner']}, fit {record['fit_run']}\n"
                    f"{figures['spikes_in']} spikes in, {figures['spikes_found_in_output']} found in the output",
                    fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", metavar="DIR", help="fit run folder with params.json and params.svh")
    parser.add_argument("--out", default="doc/records", help="folder for model_<corner>.json")
    parser.add_argument("--plots", help="folder for the PNGs (default: the parent of --out)")
    parser.add_argument("--work", help="folder for the compiled benches and records (default: a temporary one)")
    options = parser.parse_args(argv)

    run_dir = Path(options.run_dir)
    parameters = read_params(run_dir / "params.json")
    document = json.loads((run_dir / "params.json").read_text())
    for key in ("corner", "run"):
        if not isinstance(document.get(key), str) or not document[key]:
            raise MeasurementError(f"{run_dir / 'params.json'}: no {key}")
    out = Path(options.out)
    plots = Path(options.plots) if options.plots else out.parent

    with tempfile.TemporaryDirectory() as temporary:
        work = Path(options.work or temporary)
        work.mkdir(parents=True, exist_ok=True)
        model = Model(run_dir, work)
        if model.parameters != parameters:
            raise MeasurementError(f"{run_dir}: params.svh and params.json hold different parameters")

        began = clock.monotonic()
        record = {"corner": document["corner"], "fit_run": document["run"], "generator": GENERATOR}
        record["response"] = response(model)
        print(f"response: {len(RESPONSE_HZ)} tones, {clock.monotonic() - began:.0f} s")
        record["thd_1pct_input_mvpp"] = thd_input_mvpp(model)
        print(f"thd_1pct_input_mvpp = {record['thd_1pct_input_mvpp']}, {clock.monotonic() - began:.0f} s")
        record["field_potential"], time, value, output = field_record(model, work)
        print(f"field_potential: {record['field_potential']}, {clock.monotonic() - began:.0f} s")

    out.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    corner = record["corner"]
    (out / f"model_{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    plot_response(plots / f"model_response_{corner}.png", record, parameters)
    plot_field_potential(plots / f"model_field_potential_{corner}.png", record, time, value, output)
    print(f"wrote {out / f'model_{corner}.json'} and two plots in {plots}")


if __name__ == "__main__":
    run(main, sys.argv[1:])
