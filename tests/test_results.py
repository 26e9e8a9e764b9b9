import statistics
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = results.read_limits(CASES / "limits_small.toml")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The spec/ tree of tests/cases/spec_run.toml, a run.log in each run folder."""
    root = tmp_path_factory.mktemp("spec")
    with open(CASES / "spec_run.toml", "rb") as handle:
        logs = tomllib.load(handle)
    for folder, text in logs.items():
        (root / folder).mkdir(parents=True)
        (root / folder / "run.log").write_text(text)
    return root


def rows(run, corner):
    text = results.table(run, LIMITS, corner)
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}


def test_known_answers_at_tt(run):
    table = rows(run, "tt")
    assert "| 8.2 us | tt | met |" in table["wake_time"]
    assert "| -16.5 % | tt | missed |" in table["function"]
    assert "| 52.5 deg | tt_iload_1n | met |" in table["reg_pm"]
    assert "| 0.08165 | tt_code_64 | met |" in table["mismatch_cv"]
    assert "| 3.1 nA | tt | met (stretch) |" in table["supply_pd"]


def test_sigma_over_mean_of_the_samples(run):
    points, missing = results.row_points(run, LIMITS["mismatch_cv"], "tt")
    expected = statistics.stdev([0.9, 1.0, 1.1, 1.0]) / 1.0
    assert not missing
    assert points == [("tt_code_64", pytest.approx(expected))]
    assert expected == pytest.approx(0.08165, rel=1e-3)


def test_other_corner_is_kept_apart(run):
    table = rows(run, "ss_cold")
    assert "| 40 deg | ss_cold_iload_1n | missed |" in table["reg_pm"]
    assert "| 12.5 us | ss_cold | missed |" in table["wake_time"]


def test_row_limited_to_other_corners_is_left_out_at_tt(run):
    assert "supply_active" not in rows(run, "tt")
    assert "no value" in rows(run, "ss_cold")["supply_active"]


def test_missing_run_is_not_measured(run):
    assert "| no value | tt_temp_27 | not measured |" in rows(run, "tt")["ssen_code1"]


def test_empty_figure_is_not_a_value(run):
    assert "cap_x_pf" not in results.read_log(run / "ssen" / "tt_temp_0" / "run.log")


@pytest.mark.parametrize("order", [(52.5, 71.0), (71.0, 52.5)])
def test_worst_of_a_lower_bound_in_both_orders(order):
    points = [("a", order[0]), ("b", order[1])]
    assert results.worst(points, LIMITS["reg_pm"])[1] == 52.5


@pytest.mark.parametrize("order", [(8.2, 9.9), (9.9, 8.2)])
def test_worst_of_an_upper_bound_in_both_orders(order):
    points = [("a", order[0]), ("b", order[1])]
    assert results.worst(points, LIMITS["wake_time"])[1] == 9.9


@pytest.mark.parametrize("order", [(-14.0, 12.0), (12.0, -14.0)])
def test_worst_of_a_window_in_both_orders(order):
    points = [("a", order[0]), ("b", order[1])]
    assert results.worst(points, LIMITS["function"])[1] == -14.0


def test_margin_sign():
    assert results.margin(60, LIMITS["reg_pm"]) == pytest.approx(10)
    assert results.margin(40, LIMITS["reg_pm"]) == pytest.approx(-10)
    assert results.margin(12, LIMITS["wake_time"]) == pytest.approx(-2)


def test_folder_names_follow_the_points():
    assert results.run_folders(LIMITS["reg_pm"], "tt") == ["tt_iload_1n", "tt_iload_10u"]
    assert results.run_folders(LIMITS["ssen_code1"], "ff_hot") == ["ff_hot_temp_0",
                                                                   "ff_hot_temp_27"]
    assert results.run_folders(LIMITS["wake_time"], "tt") == ["tt"]


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = fifty\n")
    with pytest.raises(results.ResultsError):
        results.read_log(log)


def test_missing_folder_fails(tmp_path):
    assert results.main([str(tmp_path / "absent"), "--limits",
                         str(CASES / "limits_small.toml")]) == 1


def test_missing_limits_fail(run, tmp_path):
    assert results.main([str(run), "--limits", str(tmp_path / "absent.toml")]) == 1


def test_whole_table_prints(run, capsys):
    assert results.main([str(run), "--limits", str(CASES / "limits_small.toml")]) == 0
    assert "| wake_time | at most 10 us | 8.2 us | tt | met |" in capsys.readouterr().out


def test_worst_over_corners_names_its_corner(run):
    table = results.table(run, LIMITS, ["tt", "ss_cold"])
    line = next(l for l in table.splitlines() if l.startswith("| reg_pm "))
    assert "| 40 deg | ss_cold_iload_1n | missed |" in line
    table = results.table(run, LIMITS, ["ss_cold", "tt"])
    line = next(l for l in table.splitlines() if l.startswith("| wake_time "))
    assert "| 12.5 us | ss_cold | missed |" in line


def test_value_missing_at_one_corner_is_said(run):
    table = results.table(run, LIMITS, ["ss_cold", "tt"])
    line = next(l for l in table.splitlines() if l.startswith("| ssen_code1 "))
    assert "| no value |" in line and "tt_temp_27" in line and "not measured" in line


def test_mismatch_samples_are_read_at_tt_only(run):
    table = results.table(run, LIMITS, ["tt", "ss_cold"])
    line = next(l for l in table.splitlines() if l.startswith("| mismatch_cv "))
    assert "| 0.08165 | tt_code_64 | met |" in line
