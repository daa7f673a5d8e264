import importlib.util
from pathlib import Path

import numpy as np
import pytest

from reuna.model import level_name

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)


def test_missing_run_folder_fails(tmp_path, capsys):
    missing = tmp_path / "no_run"
    code = datasheet_plots.main(["--model-sndr", str(missing), "--out", str(tmp_path)])
    assert code == 1
    assert f"{missing} does not exist" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_run_without_its_figures_fails(tmp_path, capsys):
    run = tmp_path / "spec" / "model_sndr" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("block_seconds = 30.0\n")
    code = datasheet_plots.main(["--model-sndr", str(tmp_path), "--out", str(tmp_path)])
    assert code == 1
    assert "prints no peak_sndr_db" in capsys.readouterr().err


@pytest.mark.parametrize("level", [-80, -6, -1.0, -0.75, -0.25, 0.0])
def test_level_names_read_back(level):
    assert datasheet_plots.level_of(level_name(level)) == level


def test_unity_crossing_between_tones():
    frequency = np.array([10.0, 20.0, 40.0])
    magnitude = np.array([4.0, 2.0, 0.5])
    assert datasheet_plots.unity_crossing(frequency, magnitude) == pytest.approx(20 * 2 ** 0.5)


def test_no_unity_crossing_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.unity_crossing(np.array([10.0, 20.0]), np.array([4.0, 2.0]))
