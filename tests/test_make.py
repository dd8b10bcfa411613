import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "make"


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", "-s", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True)


def test_missed_row_fails_the_model_recipe():
    result = make("model-verdict", f"MODEL_LOG={CASES / 'model_missed.log'}")
    assert result.returncode != 0
    assert "lpf_passband, missed" in result.stdout


def test_every_row_met_passes():
    result = make("model-verdict", f"MODEL_LOG={CASES / 'model_met.log'}")
    assert result.returncode == 0, result.stdout + result.stderr


def test_log_without_the_model_row_fails(tmp_path):
    log = tmp_path / "model.log"
    log.write_text((CASES / "model_met.log").read_text().replace("row model_gain", "row model_gian"))
    result = make("model-verdict", f"MODEL_LOG={log}")
    assert result.returncode != 0
    assert "not met" in result.stdout


def test_missing_log_fails(tmp_path):
    result = make("model-verdict", f"MODEL_LOG={tmp_path / 'absent.log'}")
    assert result.returncode != 0


def test_pipe_keeps_the_status_of_its_first_command():
    result = make("--eval", "pipe-probe: ; false | cat", "pipe-probe")
    assert result.returncode != 0
