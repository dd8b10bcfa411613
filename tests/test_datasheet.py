import shutil
import subprocess
from pathlib import Path

import pytest

from datasheet import build, plots
from datasheet.records import Row, Value

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="session")
def plotted(tmp_path_factory):
    # the test case as a project of its own, in git and with its plots made once
    root = tmp_path_factory.mktemp("plotted") / "project"
    shutil.copytree(CASE, root)
    (root / "build").mkdir()
    (root / "runs").rename(root / "build" / "signoff")
    (root / ".gitignore").write_text("build/\n")
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "-A"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "test case"], check=True)
    plots.main(["--root", str(root)])
    return root


@pytest.fixture
def project(plotted, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(plotted, root, symlinks=True)
    return root


def build_fails(root, capsys, *reasons):
    with pytest.raises(SystemExit) as exit:
        build.main(["--root", str(root)])
    assert exit.value.code == 1
    error = capsys.readouterr().err
    for reason in reasons:
        assert reason in error
    return error


def table_row(text, name):
    for line in text.splitlines():
        if line.startswith(f"| `{name}` "):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


# the datasheet

def test_build_reads_each_corner(project):
    build.main(["--root", str(project)])
    text = (project / "doc" / "datasheet.md").read_text()
    cells = table_row(text, "gain")
    assert cells[1] == "40 to 46 dB"
    assert cells[2:6] == ["43.24", "43.16", "43.24", "43.21"]
    assert cells[6:] == ["met", "extracted lna_core, other blocks schematic", "channel"]
    assert table_row(text, "reset_switch_ratio")[7] == "pseudores schematic (block bench)"
    assert table_row(text, "noise_stretch")[6] == "**missed (stretch)**"
    assert "signoff run signoff/channel.toml` | report of" in text


def test_dirty_tree_is_marked(project):
    (project / "crossings" / "crossings.toml").write_text((project / "crossings" / "crossings.toml").read_text()
                                                          + "\n")
    build.main(["--root", str(project)])
    assert "+ uncommitted changes" in (project / "doc" / "datasheet.md").read_text()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(order):
    low = Row("cmrr", "mismatch.cmrr_db", "dB", "", minimum=70, corners=["tt"], samples=3)
    high = Row("offset", "mismatch.offset_mv", "mV", "", maximum=100, corners=["tt"], samples=3)
    figures = [72.6, 80.1, 75.0]
    samples = [Value("x", "tt", number, None, value, "", "") for number, value in enumerate(figures, start=1)]
    samples = samples[::order]
    assert build.corner_cells(low, samples, "met", ["tt"], "values.csv") == ["72.60 (sample 1)"]
    assert build.corner_cells(high, samples, "met", ["tt"], "values.csv") == ["80.10 (sample 2)"]


def test_missing_record_fails(project, capsys):
    (project / "build/signoff/channel/spec/values.csv").unlink()
    (project / "doc/records/crossings.csv").unlink()
    build_fails(project, capsys, "build/signoff/channel/spec/values.csv: no such file",
                "doc/records/crossings.csv: no such file")


def test_garbled_line_fails(project, capsys):
    values = project / "build/signoff/channel/spec/values.csv"
    values.write_text(values.read_text().replace("gain,ss_hot,43.16451,dB,schematic", "gain,ss_hot,43.1x,dB"))
    build_fails(project, capsys, "values.csv:3: 4 fields under 5 columns")
    values.write_text(values.read_text().replace("gain,ss_hot,43.1x,dB", "gain,ss_hot,43.1x,dB,schematic"))
    build_fails(project, capsys, "values.csv:3: '43.1x' is not a number")


def test_missing_column_fails(project, capsys):
    crossings = project / "doc/records/crossings.csv"
    lines = [line.rsplit(",", 1)[0] if not line.startswith("#") else line
             for line in crossings.read_text().splitlines()]
    crossings.write_text("\n".join(lines) + "\n")
    build_fails(project, capsys, "crossings.csv: missing column netlist")


def test_values_against_status_fail(project, capsys):
    values = project / "build/signoff/channel/spec/values.csv"
    values.write_text(values.read_text().replace("gain,ss_hot,43.16451", "gain,ss_hot,39.5"))
    build_fails(project, capsys, "row gain: signoff says met")


# the plots

def test_plots_fail_on_missing_file(project, capsys):
    (project / "build/signoff/channel/spec/model/ss_hot/noise_density.csv").unlink()
    with pytest.raises(SystemExit) as exit:
        plots.main(["--root", str(project)])
    assert exit.value.code == 1
    assert "model/ss_hot/noise_density.csv: no such file" in capsys.readouterr().err


def test_noise_total_is_checked(project, capsys):
    noise = project / "build/signoff/channel/spec/model/ss_hot/noise_density.csv"
    lines = noise.read_text().splitlines()
    words = lines[5].split(",")
    words[1] = str(float(words[1]) * 1.5)
    lines[5] = ",".join(words)
    noise.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        plots.main(["--root", str(project)])
    assert "total is not the root of the sum of squares" in capsys.readouterr().err


def test_plots_are_small(plotted):
    for name in ("response_corners.png", "noise_ss_hot.png", "startup.png"):
        assert (plotted / "doc" / name).stat().st_size < 60_000
