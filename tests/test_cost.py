import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

COST = Path(__file__).resolve().parent.parent / "benches" / "cost.py"
spec = importlib.util.spec_from_file_location("cost", COST)
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_deck_and_runner_seconds(tmp_path):
    spec_folder = tmp_path / "spec"
    write(spec_folder / "clockgen" / "tt_temp_27.0", "run.log", "x = 1\nTotal analysis time (seconds) = 12.5\n")
    write(spec_folder / "clockgen" / "ss_temp_-40.0", "run.log", "Total analysis time (seconds) = 20\n")
    write(spec_folder / "clockgen" / "ss_temp_105.0", "run.log", "Total analysis time (seconds) = 30\n")
    write(spec_folder / "ramp" / "ff", "command.log", "dnl_lsb = 0.1\ncpu_seconds = 4000\n")
    rows = cost.table(spec_folder)
    assert rows["clockgen"] == {"ss_temp_-40.0": 20.0, "ss_temp_105.0": 30.0, "tt_temp_27.0": 12.5}
    assert rows["ramp"] == {"ff": 4000.0}
    printed = subprocess.run([sys.executable, COST, tmp_path], capture_output=True, text=True, check=True).stdout
    assert "| clockgen | 3 | 12 | 50 | 0 | 62 |" in printed
    assert "| all | | | | | 4062 |" in printed


def test_run_without_figure_fails(tmp_path):
    write(tmp_path / "spec" / "bias" / "tt", "run.log", "no time here\n")
    done = subprocess.run([sys.executable, COST, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0 and "left no processor time" in done.stderr
    done = subprocess.run([sys.executable, COST, tmp_path / "none"], capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("text", ["Total analysis time (seconds) = 5\n", "cpu_seconds = 5\n"])
def test_either_log_counts(tmp_path, text):
    name = "run.log" if text.startswith("Total") else "command.log"
    write(tmp_path / "run", name, text)
    assert cost.run_seconds(tmp_path / "run") == 5.0
