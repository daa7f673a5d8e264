import subprocess

import pytest

from reuna import cal, offset

WEIGHTS = [0.74e-3, 1.52e-3, 2.98e-3, 6.05e-3, 11.9e-3, 24.2e-3]
CODES = {8: 32, 9: 32, 10: 32, 11: 33, 12: 33, 13: 34, 14: 34, 15: 36, 16: 36,
         17: 40, 18: 40, 19: 48, 20: 48, 21: 31, 22: 31}


def integrator_reads(vos, weights, reference=0.16, start=0.05):
    """y1 at the end of phase 1, with the bit alternating from clock 0 and the code of CODES.

    Phase 1 shows the offset once, and each phase 2 adds a third of it and the bit's reference
    step, as the switched-capacitor integrator does.
    """
    charge = start
    reads = {}
    for clock in range(0, 23):
        code = CODES.get(clock, 32)
        total = vos + offset.shift(weights, code)
        if clock >= 8:
            reads[clock] = charge + total
        charge += total / 3 + (reference if clock % 2 == 0 else -reference)
    return reads


def log_of(reads):
    return "".join(f"y1_{clock} = {value:.9e}\n" for clock, value in reads.items())


# TRIM FIGURES FROM THE READS
def test_offset_and_weights_come_back():
    offset_32, weights, vos = offset.trim_figures(integrator_reads(1.234e-3, WEIGHTS))
    assert vos == pytest.approx(1.234e-3, abs=1e-9)
    assert weights == pytest.approx(WEIGHTS, abs=1e-9)
    assert offset_32 == pytest.approx(1.234e-3 + WEIGHTS[5] - sum(WEIGHTS) / 2, abs=1e-9)


def test_negative_offset_keeps_its_sign():
    offset_32, _, vos = offset.trim_figures(integrator_reads(-0.9e-3, WEIGHTS))
    assert vos == pytest.approx(-0.9e-3, abs=1e-9)
    assert offset_32 < 0


def test_crossed_trim_outputs_give_negative_weights():
    crossed = [-weight for weight in WEIGHTS]
    _, weights, _ = offset.trim_figures(integrator_reads(0.5e-3, crossed))
    assert weights == pytest.approx(crossed, abs=1e-9)


def test_shift_spans_the_range():
    assert offset.shift(WEIGHTS, 0) == pytest.approx(-sum(WEIGHTS) / 2)
    assert offset.shift(WEIGHTS, 63) == pytest.approx(sum(WEIGHTS) / 2)
    assert offset.shift(WEIGHTS, 32) == pytest.approx(WEIGHTS[5] - sum(WEIGHTS) / 2)
    assert offset.shift(WEIGHTS, 1) - offset.shift(WEIGHTS, 0) == pytest.approx(WEIGHTS[0])


# READS FROM THE NGSPICE LOG
def test_reads_parse():
    reads = integrator_reads(0.0, WEIGHTS)
    assert offset.parse_reads("noise\n" + log_of(reads)) == pytest.approx(reads)


def test_missing_read_fails():
    reads = integrator_reads(0.0, WEIGHTS)
    del reads[15]
    with pytest.raises(offset.OffsetError, match="15"):
        offset.parse_reads(log_of(reads))


def test_garbled_read_fails():
    text = log_of(integrator_reads(0.0, WEIGHTS)).replace("y1_12 = ", "y1_12 = x")
    with pytest.raises(offset.OffsetError):
        offset.parse_reads(text)


def test_repeated_read_fails():
    text = log_of(integrator_reads(0.0, WEIGHTS))
    with pytest.raises(offset.OffsetError, match="twice"):
        offset.parse_reads(text + "y1_9 = 0.1\n")


def test_saturated_integrator_fails():
    # A failed measure is left at 1e9 by the deck, and a clipped y1 also stops drifting.
    reads = integrator_reads(0.0, WEIGHTS)
    reads[20] = 1e9
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.parse_reads(log_of(reads))


# RESET TEST ON THE RTL AND ON A FAULTY COPY
def reset_figures(tmp_path, logic):
    image = tmp_path / "cal_reset.vvp"
    cal.compile_logic("cal_reset", [cal.ROOT / "benches" / "cal_reset.sv", logic], image)
    return cal.run_logic(image, [], tmp_path / "cal_reset.log", ["unknown_outputs"])


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_figures(tmp_path, cal.LOGIC) == {"unknown_outputs": 0}


def test_reset_test_sees_an_unreset_code(tmp_path):
    text = cal.LOGIC.read_text()
    assert "trim           <= 6'd32;" in text
    faulty = tmp_path / "cal_ctrl.sv"
    faulty.write_text("// Deliberate test bug: the trim code has no reset value.\n"
                      + text.replace("trim           <= 6'd32;", ""))
    assert reset_figures(tmp_path, faulty)["unknown_outputs"] > 0


def test_missing_figure_fails(tmp_path):
    image = tmp_path / "cal_reset.vvp"
    cal.compile_logic("cal_reset", [cal.ROOT / "benches" / "cal_reset.sv", cal.LOGIC], image)
    with pytest.raises(cal.LogicError, match="failures"):
        cal.run_logic(image, [], tmp_path / "log", ["failures"])


def test_bad_source_fails_to_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module cal_ctrl (input logic clk;\n")
    with pytest.raises(cal.LogicError):
        cal.compile_logic("cal_reset", [cal.ROOT / "benches" / "cal_reset.sv", broken], tmp_path / "x.vvp")


# BENCH ON THE MODEL, AND ON A FAULTY COPY OF THE LOGIC
IDEAL = cal.ROOT / "tests" / "cases" / "model_ideal_params.txt"


def bench_failures(tmp_path, logic, offset_v):
    image = tmp_path / "cal_tb.vvp"
    cal.compile_logic("cal_tb", [cal.ROOT / "benches" / "cal_tb.sv", cal.MODEL, logic], image)
    params = dict(cal.read_params(IDEAL), **cal.nominal_weights(), vos=offset_v)
    path = tmp_path / "run.params"
    cal.write_params(params, path)
    figures = cal.run_logic(image, [f"+params={path}", "+seed=3", "+mode=plain"], tmp_path / "cal_tb.log",
                            ["failures"])
    return figures["failures"]


def test_bench_passes_the_logic(tmp_path):
    assert bench_failures(tmp_path, cal.LOGIC, 4.6e-3) == 0


def test_bench_sees_a_reversed_search(tmp_path):
    text = cal.LOGIC.read_text()
    assert "total > MIDDLE" in text
    faulty = tmp_path / "cal_ctrl.sv"
    faulty.write_text("// Deliberate test bug: the search takes the wrong branch at every step.\n"
                      + text.replace("total > MIDDLE", "total < MIDDLE"))
    assert bench_failures(tmp_path, faulty, 4.6e-3) > 0
