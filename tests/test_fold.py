import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "fold_extracted.py"

spec = importlib.util.spec_from_file_location("fold_extracted", SCRIPT)
fold_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_extracted)


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "sg13_lv" in line:
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[5]] = (tokens[1:5], params)
    return found


def test_fingers_fold_into_one_device_each():
    text, (fingers, count, capacitors) = fold_extracted.fold((CASES / "ota1_fingers.spice").read_text())
    assert (fingers, count, capacitors) == (5, 2, 3)
    found = devices(text)

    nodes, params = found["sg13_lv_nmos"]
    assert nodes == ["OUT", "A", "mid", "VSS"]
    assert params["w"] == "3u" and params["l"] == "0.5u" and params["ng"] == "3"
    # the middle finger has drain and source swapped, so its areas swap too
    assert params["ad"] == "0.9p" and params["as"] == "1.5p"
    assert params["pd"] == "7.8u" and params["ps"] == "9u"

    nodes, params = found["sg13_lv_pmos"]
    assert nodes == ["OUT", "B", "VDDA", "VDDA"]
    assert params["w"] == "4u" and params["l"] == "1u" and params["ng"] == "2"


def test_every_capacitor_and_passive_is_kept():
    source = (CASES / "ota1_fingers.spice").read_text()
    text, _ = fold_extracted.fold(source)
    kept = [line for line in source.splitlines() if re.match(r"(C|R|X5 |X6 )", line)]
    for line in kept:
        assert line in text.splitlines()


def test_garbled_line_fails(tmp_path):
    source = (CASES / "ota1_fingers.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(source.replace("Cw1 OUT VSS 2.25e-15", "Cw1 OUT VSS 2.2x5e-15"))
    with pytest.raises(fold_extracted.FoldError):
        fold_extracted.fold(garbled.read_text())

    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_model_and_unknown_element_fail():
    source = (CASES / "ota1_fingers.spice").read_text()
    with pytest.raises(fold_extracted.FoldError):
        fold_extracted.fold(source.replace(" sg13_lv_pmos ad=0.4p", " ad=0.4p", 1))
    with pytest.raises(fold_extracted.FoldError):
        fold_extracted.fold(source.replace("Rfloat0", "Lfloat0"))
    with pytest.raises(fold_extracted.FoldError):
        fold_extracted.fold(source.replace(".ends pair\n", ""))
