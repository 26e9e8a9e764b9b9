import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = results.read_limits(CASES / "limits_small.toml")


def entries(*pairs):
    return [{"row": "r", "where": "tt", "value": value, "unit": "", "netlist": "schematic"}
            for value in pairs]


def test_table_known_answer():
    text = results.table(LIMITS, results.read_values(CASES / "values_tt.csv"), "tt")
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}
    assert "| 52.5 deg | tt iload=1n | schematic | met |" in lines["reg_pm"]
    assert "| 8.2 us | tt | schematic | met |" in lines["wake_time"]
    assert "| -16.5 % | tt | schematic | missed |" in lines["function"]
    assert "not run at tt" in lines["supply_pd"]


def test_other_corner_is_kept_apart():
    text = results.table(LIMITS, results.read_values(CASES / "values_tt.csv"), "ss_cold")
    assert "| 40 deg | ss_cold iload=1n | schematic | missed |" in text


@pytest.mark.parametrize("order", [(52.5, 71.0), (71.0, 52.5)])
def test_worst_of_a_lower_bound_in_both_orders(order):
    assert results.worst(entries(*order), LIMITS["reg_pm"])["value"] == 52.5


@pytest.mark.parametrize("order", [(8.2, 9.9), (9.9, 8.2)])
def test_worst_of_an_upper_bound_in_both_orders(order):
    assert results.worst(entries(*order), LIMITS["wake_time"])["value"] == 9.9


@pytest.mark.parametrize("order", [(-14.0, 12.0), (12.0, -14.0)])
def test_worst_of_a_window_in_both_orders(order):
    assert results.worst(entries(*order), LIMITS["function"])["value"] == -14.0


def test_margin_sign():
    assert results.margin(60, LIMITS["reg_pm"]) == pytest.approx(10)
    assert results.margin(40, LIMITS["reg_pm"]) == pytest.approx(-10)
    assert results.margin(12, LIMITS["wake_time"]) == pytest.approx(-2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        results.read_values(tmp_path / "absent.csv")
    assert results.main([str(tmp_path / "absent.csv"), "--limits",
                         str(CASES / "limits_small.toml")]) == 1


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nreg_pm,tt,fifty,deg,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nreg_pm,tt,50\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nreg_pm,50\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)
