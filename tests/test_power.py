from pathlib import Path

import numpy as np
import pytest

from reuna import power

ROOT = Path(__file__).resolve().parents[1]

SMALL = """* two blocks
.subckt sdm VDDA VDDD VSS IN OUT
* BLOCKS
xamp IN MID VDDA VDDD VSS amp
xbuf MID OUT VDDD VSS buf
Cload OUT VSS 10f
.ends sdm
"""


def test_every_block_gets_its_own_sources():
    text, pairs = power.split_supplies((ROOT / "spice" / "sdm.spice").read_text())
    blocks = {block for block, _ in pairs}
    assert blocks == {"bias", "trimdac", "clkgen", "sc1", "ota1", "sc2", "ota2", "comp"}
    assert ("ota1", "vdda") in pairs and ("ota1", "vddd") in pairs
    assert ("bias", "vddd") not in pairs
    for block, supply in pairs:
        assert f"{power.source_name(block, supply)} {supply} {supply}_{block} 0" in text

    # no instance is left on the shared pins
    body = text.split(".subckt sdm", 1)[1].split("* SUPPLY SPLIT", 1)[0]
    for line in body.splitlines()[1:]:
        fields = [field.lower() for field in line.split()]
        if fields and not fields[0].startswith("*"):
            assert "vdda" not in fields and "vddd" not in fields, line


def test_small_netlist_is_rewritten_in_place():
    text, pairs = power.split_supplies(SMALL)
    assert pairs == [("amp", "vdda"), ("amp", "vddd"), ("buf", "vddd")]
    assert "xamp IN MID vdda_amp vddd_amp VSS amp" in text
    assert "xbuf MID OUT vddd_buf VSS buf" in text
    assert "Cload OUT VSS 10f" in text
    assert text.rstrip().endswith(".ends sdm")


@pytest.mark.parametrize("line", [
    "Rleak VDDA VSS 1meg",
    "+ VDDA",
    "xamp2 IN MID VDDA VDDD VSS amp",
    "xamp3 IN MID VDDA VSS amp $ inline",
])
def test_a_line_that_cannot_be_given_to_a_block_fails(line):
    broken = SMALL.replace("Cload OUT VSS 10f", line)
    with pytest.raises(power.SplitError):
        power.split_supplies(broken)


def test_a_netlist_without_a_supply_pin_fails():
    with pytest.raises(power.SplitError):
        power.split_supplies(SMALL.replace("VDDD VSS IN", "VSS IN"))
    with pytest.raises(power.SplitError):
        power.split_supplies(SMALL.replace(".ends sdm", ""))


def test_surroundings_need_the_include_once(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "sdm.spice").write_text(SMALL)
    (tmp_path / "benches" / "sdm_env.spice").write_text("* surroundings\n")
    with pytest.raises(power.SplitError):
        power.surroundings(tmp_path)
    (tmp_path / "benches" / "sdm_env.spice").write_text(f"{power.INCLUDE}\nxdut a b 0 sdm\n")
    text, _ = power.surroundings(tmp_path)
    assert "vp_buf_vddd vddd vddd_buf 0" in text
    assert "$ROOT" not in text


def synthetic(pairs):
    """Ramped block currents on uneven time steps, and the supply currents that feed them."""
    time = np.sort(np.concatenate(([0.0, 1e-6], np.random.default_rng(7).uniform(0, 1e-6, 500))))
    columns = {"time": time, "v(vdda)": np.full_like(time, 1.2), "v(vddd)": np.full_like(time, 1.2)}
    supply_current = {"vdda": np.zeros_like(time), "vddd": np.zeros_like(time)}
    for index, (block, supply) in enumerate(pairs):
        current = (index + 1) * 1e-6 * (1 + time / 1e-6)
        columns[f"i(v.xdut.{power.source_name(block, supply)})"] = current
        supply_current[supply] += current
    for supply in power.SUPPLIES:
        columns[f"i({supply})"] = -supply_current[supply]
    return columns


def test_parts_add_up_to_the_total():
    _, pairs = power.split_supplies(SMALL)
    parts, total = power.block_power(synthetic(pairs), pairs, 0.2e-6, 0.6e-6)

    # each ramp averages 1.4 units over the window
    for index, pair in enumerate(pairs):
        assert parts[pair] == pytest.approx(1.2 * 1.4 * (index + 1) * 1e-6, rel=1e-9)
    assert sum(parts.values()) == pytest.approx(total, rel=1e-12)
    lines = power.report(parts, total)
    assert "amp_vdda_uw = 1.68" in lines
    assert "total_uw = 10.08" in lines
    assert "unassigned_uw = 0.000" in lines


def test_a_missing_current_fails():
    _, pairs = power.split_supplies(SMALL)
    columns = synthetic(pairs)
    del columns["i(v.xdut.vp_buf_vddd)"]
    with pytest.raises(power.TraceError):
        power.block_power(columns, pairs, 0.2e-6, 0.6e-6)


def test_a_window_outside_the_trace_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(power.TraceError):
        power.window_mean(time, time, 0.5, 2.0)
    assert power.window_mean(time, time, 0.5, 1.0 + 1e-15) == pytest.approx(0.75)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" time v(vdda)\n 0 1.2\n 1e-9 1.2 7\n 2e-9 1.2\n")
    with pytest.raises(power.TraceError):
        power.load_columns(path)
    path.write_text(" time v(vdda)\n 0 1.2\n 1e-9 nan\n 2e-9 1.2\n")
    with pytest.raises(power.TraceError):
        power.load_columns(path)
