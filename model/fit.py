"""Model parameters fitted to transistor responses."""

import math
from pathlib import Path

import numpy as np

from meas.waveform import MeasurementError


def crossing(frequency, magnitude_db, level, edge):
    """Frequency where the magnitude crosses level, rising or falling, interpolated in log frequency."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    above = magnitude_db >= level
    for index in range(len(frequency) - 1):
        if edge == "rise" and not above[index] and above[index + 1] or \
                edge == "fall" and above[index] and not above[index + 1]:
            low, high = magnitude_db[index], magnitude_db[index + 1]
            share = (level - low) / (high - low)
            log_frequency = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
            return 10.0 ** log_frequency
    raise MeasurementError(f"the response never crosses {level:.2f} dB on a {edge}")


def stage_response(frequency, gain, highpass_hz, lowpass_hz):
    """A s/(s + wh) / (1 + s/wl), with either pole left out when it is None."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    response = gain * np.ones_like(s)
    if highpass_hz is not None:
        response = response * s / (s + 2 * math.pi * highpass_hz)
    if lowpass_hz is not None:
        response = response / (1 + s / (2 * math.pi * lowpass_hz))
    return response


def stage(frequency, response, highpass=True, lowpass=True, midband_hz=None):
    """Signed gain and poles of one stage from its complex response.

    The stage's own response is not first order at either end (two pseudo-resistor nodes in stage 1, the
    followers' gate feedthrough in the lpf), so we keep the passband gain and the -3 dB corners rather than a
    least-squares fit, which the far skirts would pull. The poles are moved until the fitted response has the
    same corners. The passband gain is the response at midband_hz, or at the peak without it: the two
    pseudo-resistor nodes of stage 1 peak 4 dB near its high-pass corner at ss_cold, far below the band, and a
    gain and corners read from that peak are not the stage's.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 5:
        raise MeasurementError("a response needs matching frequency and value columns of five points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency is not positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("the response holds a zero or a value that is not finite")

    magnitude_db = 20 * np.log10(np.abs(response))
    if midband_hz is None:
        reference = int(np.argmax(magnitude_db))
        if highpass and reference == 0 or lowpass and reference == len(frequency) - 1:
            raise MeasurementError("the response peaks at the end of the sweep")
    else:
        if not frequency[0] < midband_hz < frequency[-1]:
            raise MeasurementError(f"the midband {midband_hz:g} Hz lies outside the sweep")
        reference = int(np.argmin(np.abs(np.log(frequency / midband_hz))))
    sign = 1.0 if response[reference].real >= 0 else -1.0
    level = magnitude_db[reference] - 3.0103
    target_high = None
    if highpass:
        target_high = crossing(frequency[:reference + 1], magnitude_db[:reference + 1], level, "rise")
    target_low = crossing(frequency[reference:], magnitude_db[reference:], level, "fall") if lowpass else None

    gain, highpass_hz, lowpass_hz = abs(response[reference]), target_high, target_low
    for _ in range(50):
        fitted = 20 * np.log10(np.abs(stage_response(frequency, gain, highpass_hz, lowpass_hz)))
        fitted_peak = int(np.argmax(fitted)) if midband_hz is None else reference
        fitted_level = fitted[fitted_peak] - 3.0103
        step = 0.0
        if highpass:
            found = crossing(frequency[:fitted_peak + 1], fitted[:fitted_peak + 1], fitted_level, "rise")
            highpass_hz *= target_high / found
            step = max(step, abs(target_high / found - 1))
        if lowpass:
            found = crossing(frequency[fitted_peak:], fitted[fitted_peak:], fitted_level, "fall")
            lowpass_hz *= target_low / found
            step = max(step, abs(target_low / found - 1))
        ratio = 10 ** ((magnitude_db[reference] - fitted[fitted_peak]) / 20)
        gain *= ratio
        step = max(step, abs(ratio - 1))
        if step < 1e-9:
            break
    else:
        raise MeasurementError("the corners of the fitted stage did not settle in 50 steps")

    # largest magnitude error between the corners, where the model is meant to hold
    inside = np.ones_like(frequency, dtype=bool)
    if highpass:
        inside &= frequency >= target_high
    if lowpass:
        inside &= frequency <= target_low
    fitted = stage_response(frequency[inside], gain, highpass_hz, lowpass_hz)
    worst_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted / response[inside])))))
    return {"gain": sign * gain, "highpass_hz": highpass_hz, "lowpass_hz": lowpass_hz, "worst_error_db": worst_db}


def noise(frequency, density, low=10.0, high=10e3):
    """White floor (V/sqrt(Hz)) and flicker corner (Hz) of density^2 = white^2 (1 + corner/f).

    Least squares on the relative error of the power density, over low to high.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape:
        raise MeasurementError("frequency and density differ in length")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 4:
        raise MeasurementError(f"fewer than four points between {low:g} Hz and {high:g} Hz")
    frequency, power = frequency[keep], density[keep] ** 2
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise MeasurementError("the density holds a value that is not positive and finite")
    rows = np.column_stack([1 / power, 1 / (frequency * power)])
    white_power, flicker_power = np.linalg.lstsq(rows, np.ones_like(power), rcond=None)[0]
    # rounding leaves a flat density a corner a hair below zero
    if white_power <= 0 or flicker_power < -1e-9 * white_power * low:
        raise MeasurementError("the density is not a white floor with flicker above it")
    return math.sqrt(white_power), max(flicker_power, 0.0) / white_power


def at(frequency, response, point):
    """The complex response at one frequency of the sweep, within 0.1 %."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] / point - 1) > 1e-3:
        raise MeasurementError(f"the sweep has no point at {point:g} Hz")
    return complex(response[index])


# ngspice raw files

def read_ascii_raw(path):
    """Real vectors of an ngspice ascii raw file, by name; a name written twice keeps its first vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = int(_header(lines, "No. Variables"))
        points = int(_header(lines, "No. Points"))
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise MeasurementError(f"{path}: not an ascii raw file") from None
    if "complex" in _header(lines, "Flags"):
        raise MeasurementError(f"{path}: complex raw files are not read here")
    names = []
    for line in lines[start + 1:start + 1 + variables]:
        words = line.split()
        if len(words) < 3:
            raise MeasurementError(f"{path}: garbled variable line: {line.strip()[:60]}")
        names.append(words[1])
    numbers = []
    for line in lines[end + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: not a number: {line.strip()[:60]}") from None
    if len(numbers) != variables * points:
        raise MeasurementError(f"{path}: {len(numbers)} values for {variables} vectors of {points} points")
    data = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def _header(lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise ValueError(key)


# noise by block

BLOCKS = [
    ("lna_core", "xdut.xlna.xcore."),
    ("ota1", "xdut.xlna.xota."),
    ("pseudores_stage1", "xdut.xlna.xr"),
    ("bias", "xdut.xbias."),
    ("lpf", "xdut.xlpf."),
    ("ota2", "xdut.xamp.xota."),
    ("pseudores_stage2", "xdut.xamp.xr"),
    ("wells", "xwells"),
]


def block_of(device):
    """The block of a noise generator named as in the noise plot, such as n.xdut.xlna.xota.xm1.nsg13_lv_nmos."""
    path = device.split(".", 1)[1] if "." in device else device
    for block, prefix in BLOCKS:
        if path.startswith(prefix):
            return block
    return "rest"


def noise_by_block(table):
    """Input-referred density of the whole channel and of each block, from a noise plot with every generator."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in table:
            raise MeasurementError(f"the noise plot has no {name}")
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's total is the name that its generators extend with a suffix
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not totals:
        raise MeasurementError("the noise plot holds no generator of any device")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    power = {block: np.zeros_like(gain) for block, _ in BLOCKS + [("rest", "")]}
    for name in totals:
        power[block_of(name[len("onoise_"):])] += table[name] ** 2
    summed = np.sqrt(sum(power.values()))
    if np.max(np.abs(summed / table["onoise_spectrum"] - 1)) > 0.01:
        raise MeasurementError("the devices' generators do not add up to the output noise")
    density = {"frequency_hz": table["frequency"], "total": table["inoise_spectrum"]}
    for block in power:
        density[block] = np.sqrt(power[block]) / gain
    return density
