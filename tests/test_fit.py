import math
import os
import time

import numpy as np
import pytest

from meas.waveform import MeasurementError
from model import bench, fit

FREQUENCY = np.logspace(-3, 6, 181)


# one stage

def test_stage_gain_and_poles():
    response = fit.stage_response(FREQUENCY, 36.7, 0.03, 1e5)
    result = fit.stage(FREQUENCY, response)
    assert result["gain"] == pytest.approx(36.7, rel=1e-3)
    assert result["highpass_hz"] == pytest.approx(0.03, rel=1e-3)
    assert result["lowpass_hz"] == pytest.approx(1e5, rel=1e-3)


def test_stage_keeps_the_sign():
    result = fit.stage(FREQUENCY, fit.stage_response(FREQUENCY, -4.0, 0.5, 2e4))
    assert result["gain"] == pytest.approx(-4.0, rel=1e-3)


def test_stage_poles_close_together():
    # poles a decade apart pull each other's -3 dB points, which the fit must undo
    response = fit.stage_response(FREQUENCY, 10.0, 100.0, 1e3)
    result = fit.stage(FREQUENCY, response)
    assert result["highpass_hz"] == pytest.approx(100.0, rel=1e-3)
    assert result["lowpass_hz"] == pytest.approx(1e3, rel=1e-3)
    assert result["gain"] == pytest.approx(10.0, rel=1e-3)


def test_stage_reads_its_gain_at_midband_past_a_peak():
    # a second-order high-pass of Q = 2 at 0.01 Hz peaks 6 dB there; the passband is read at 1 kHz
    s = 2j * math.pi * FREQUENCY
    w0 = 2 * math.pi * 0.01
    peaking = s ** 2 / (s ** 2 + s * w0 / 2.0 + w0 ** 2)
    response = fit.stage_response(FREQUENCY, 36.0, None, 1e5) * peaking
    result = fit.stage(FREQUENCY, response, midband_hz=1e3)
    assert result["gain"] == pytest.approx(36.0, rel=1e-3)
    assert result["lowpass_hz"] == pytest.approx(1e5, rel=1e-3)
    # the -3 dB point below the peak, where the response first rises through 36/sqrt(2)
    assert 0.003 < result["highpass_hz"] < 0.01
    # the peak that a gain read from the peak would take, twice the passband
    assert np.max(np.abs(response)) > 1.9 * 36.0


def test_stage_midband_outside_the_sweep_fails():
    response = fit.stage_response(FREQUENCY, 10.0, 0.03, 1e5)
    with pytest.raises(MeasurementError):
        fit.stage(FREQUENCY, response, midband_hz=1e7)


def test_lowpass_alone():
    frequency = np.logspace(0, 6, 121)
    result = fit.stage(frequency, fit.stage_response(frequency, 0.98, None, 1.0e4), highpass=False)
    assert result["lowpass_hz"] == pytest.approx(1.0e4, rel=1e-3)
    assert result["highpass_hz"] is None


def test_highpass_response_is_no_lowpass():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(MeasurementError):
        fit.stage(frequency, fit.stage_response(frequency, 1.0, 100.0, None), highpass=False)


def test_stage_rejects_bad_input():
    response = fit.stage_response(FREQUENCY, 2.0, 1.0, 1e4)
    with pytest.raises(MeasurementError):
        fit.stage(FREQUENCY[::-1], response)
    with pytest.raises(MeasurementError):
        fit.stage(FREQUENCY, response[:-1])
    broken = response.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        fit.stage(FREQUENCY, broken)


def test_crossing_edges_in_both_orders():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    rising = np.array([-20.0, 0.0, 0.0, 0.0])
    falling = rising[::-1]
    assert fit.crossing(frequency, rising, -10.0, "rise") == pytest.approx(math.sqrt(10.0))
    assert fit.crossing(frequency, falling, -10.0, "fall") == pytest.approx(math.sqrt(1e5))
    with pytest.raises(MeasurementError):
        fit.crossing(frequency, rising, -10.0, "fall")
    with pytest.raises(MeasurementError):
        fit.crossing(frequency, falling, -10.0, "rise")


def test_point_of_sweep():
    frequency = np.array([100.0, 1000.0, 10000.0])
    assert fit.at(frequency, np.array([1, 2j, 3]), 1e3) == 2j
    with pytest.raises(MeasurementError):
        fit.at(frequency, np.array([1, 2, 3]), 2e3)


# noise floor

def test_noise_floor_and_corner():
    frequency = np.logspace(0, 5, 51)
    density = 30e-9 * np.sqrt(1 + 1400.0 / frequency)
    white, corner = fit.noise(frequency, density)
    assert white == pytest.approx(30e-9, rel=1e-3)
    assert corner == pytest.approx(1400.0, rel=1e-3)


def test_white_noise_has_no_corner():
    frequency = np.logspace(0, 5, 51)
    white, corner = fit.noise(frequency, np.full_like(frequency, 12e-9))
    assert white == pytest.approx(12e-9, rel=1e-6)
    assert corner == pytest.approx(0.0, abs=1e-6)


def test_noise_falling_with_frequency_squared_is_no_floor():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(MeasurementError):
        fit.noise(frequency, 1e-6 * (1e3 / frequency) ** 2 - 0.9e-6)


def test_noise_needs_points_in_band():
    frequency = np.logspace(4, 5, 11)
    with pytest.raises(MeasurementError, match="fewer than four"):
        fit.noise(frequency, np.full_like(frequency, 1e-8))


# raw files and blocks

def write_raw(path, names, rows, points=None):
    points = len(rows) if points is None else points
    lines = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_plot(path, scale_core=1.0):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xdut.xlna.xcore.x2.nsg13_hv_pmos", "onoise_n.xdut.xlna.xcore.x2.nsg13_hv_pmos_flicker",
             "onoise_n.xdut.xlpf.xmfolp.nsg13_lv_pmos", "onoise_n.xdut.xlpf.xmfolp.nsg13_lv_pmos_idid",
             "onoise_rsup", "onoise_rsup_thermal"]
    rows = []
    for frequency in (10.0, 100.0, 1000.0):
        core, lpf, rest = 3e-6, 4e-6, 12e-6
        output = math.sqrt(core ** 2 + lpf ** 2 + rest ** 2)
        rows.append([frequency, output / 100.0, output, core * scale_core, core, lpf, lpf, rest, rest])
    return write_raw(path, names, rows)


def test_noise_by_block(tmp_path):
    density = fit.noise_by_block(fit.read_ascii_raw(noise_plot(tmp_path / "noise.raw")))
    assert density["lna_core"][0] == pytest.approx(3e-8)
    assert density["lpf"][1] == pytest.approx(4e-8)
    assert density["rest"][2] == pytest.approx(12e-8)
    assert density["ota1"][0] == 0.0
    assert density["total"][0] == pytest.approx(13e-8)


def test_noise_blocks_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(MeasurementError, match="do not add up"):
        fit.noise_by_block(fit.read_ascii_raw(noise_plot(tmp_path / "noise.raw", scale_core=2.0)))


def test_block_names():
    assert fit.block_of("n.xdut.xamp.xota.xm1.nsg13_lv_nmos") == "ota2"
    assert fit.block_of("n.xdut.xamp.xrp.xm1.nsg13_lv_pmos") == "pseudores_stage2"
    assert fit.block_of("d.xwells7.xwell.xjunction.douter") == "wells"
    assert fit.block_of("rsup") == "rest"


def test_raw_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        fit.read_ascii_raw(tmp_path / "absent.raw")
    short = write_raw(tmp_path / "short.raw", ["frequency", "a"], [[1.0, 2.0], [10.0, 3.0]], points=3)
    with pytest.raises(MeasurementError, match="values for"):
        fit.read_ascii_raw(short)
    bad = noise_plot(tmp_path / "bad.raw")
    bad.write_text(bad.read_text().replace("1.000000000000e+01", "ten", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        fit.read_ascii_raw(bad)
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(MeasurementError):
        fit.read_ascii_raw(tmp_path / "text.raw")


# bench helpers

def test_include_keeps_present_instances(tmp_path):
    folder = tmp_path / "benches" / "include"
    folder.mkdir(parents=True)
    (folder / "anchor.sp").write_text(
        "* anchors\n"
        "xanchor1 xdut.xlna.xp xdut.xlna.shn anchor\n"
        "xanchor5 xdut.xamp.x2p xdut.xamp.shn anchor\n"
        ".nodeset v(xdut.xlna.shn)=0.25 v(xdut.xamp.shn)=0.2\n")
    text = bench.bench_include(tmp_path, "anchor.sp", ("xbias", "xamp"))
    assert "xanchor5" in text and "xanchor1" not in text
    assert ".nodeset v(xdut.xamp.shn)=0.2" in text and "xlna" not in text


def test_printed_figure():
    assert bench.printed("a = 1\nb = 2.5\n", "b") == 2.5
    with pytest.raises(MeasurementError):
        bench.printed("b = 1\nb = 2\n", "b")
    with pytest.raises(MeasurementError):
        bench.printed("a = 1\n", "b")
    with pytest.raises(MeasurementError):
        bench.printed("b = nan\n", "b")


# the model bench's two runs of a deck, with and without the level-shift guess

FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: the deck's one line says how the run ends
case "$(cat "$2")" in
  fail) echo "Error: The operating point could not be simulated successfully."; exit 1 ;;
  slow) sleep 30; echo "outcm = 0.7" ;;
  *) echo "outcm = $(cat "$2")"; echo data > result.dat ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_solve_takes_the_run_without_the_guess_when_the_guess_fails(fake_ngspice):
    output = bench.solve(fake_ngspice, "channel", lambda guess: "fail" if guess else "0.5")
    assert output.strip() == "outcm = 0.5"
    assert (fake_ngspice / "channel.sp").read_text() == "0.5"
    assert (fake_ngspice / "result.dat").exists()
    assert "could not be simulated" in (fake_ngspice / "channel.guess" / "channel.log").read_text()


def test_solve_takes_the_first_run_that_ends(fake_ngspice):
    started = time.monotonic()
    output = bench.solve(fake_ngspice, "channel", lambda guess: "0.4" if guess else "slow")
    assert output.strip() == "outcm = 0.4"
    assert (fake_ngspice / "channel.sp").read_text() == "0.4"
    # the slow run is stopped, not waited for
    assert time.monotonic() - started < 20


def test_solve_fails_when_both_runs_fail(fake_ngspice):
    with pytest.raises(MeasurementError, match="with and without the guess"):
        bench.solve(fake_ngspice, "channel", lambda guess: "fail")
