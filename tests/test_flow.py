import json

import pytest

from reuna import flow


def write_report(folder, value):
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": value}))


def test_route_violations_read_from_the_route_report(tmp_path):
    write_report(tmp_path, 3)
    assert flow.route_violations(tmp_path) == 3
    write_report(tmp_path, 0)
    assert flow.route_violations(tmp_path) == 0


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


@pytest.mark.parametrize("value", [None, "0", 0.5, True])
def test_garbled_violation_count_fails(tmp_path, value):
    write_report(tmp_path, value)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_missing_final_database_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_timing("cal_ctrl", tmp_path, tmp_path)
