"""The step check's table and verdict, on the runs in tests/cases/stepcheck."""

import shutil
from pathlib import Path

import pytest

from zamterm import stepcheck

CASE = Path(__file__).resolve().parent / "cases" / "stepcheck"
ROOT = Path(__file__).resolve().parents[1]


def rows_by_figure(rows):
    return {(row["bench"], row["corner"], row["figure"]): row for row in rows}


@pytest.mark.parametrize("name,corner,settings", [
    ("typ_cport_8p_tstep_7.1p", "typ", {"cport": "8p", "tstep": "7.1p"}),
    ("fast_cold_cport_8p_tstep_3.55p", "fast_cold",
     {"cport": "8p", "tstep": "3.55p"}),
    ("slow_hot_tstep_14.2p", "slow_hot", {"tstep": "14.2p"}),
    ("typ_tstep_14.2p", "typ", {"tstep": "14.2p"}),
])
def test_run_folder_names(name, corner, settings):
    print(f"run folder {name}")
    assert stepcheck.point_settings(name) == (corner, settings)


def test_run_folder_without_a_step_is_refused():
    print("run folder typ_cport_8p")
    with pytest.raises(stepcheck.StepCheckError):
        stepcheck.point_settings("typ_cport_8p")


def test_runs_are_read_from_the_signoff_folders():
    print("twelve post.log files and three sweep command.log files of the "
          "case")
    runs = stepcheck.read_runs(CASE)
    assert len(runs) == 15
    assert {(run["bench"], run["corner"], run["cport"]) for run in runs} == {
        ("iip3", "typ", "10p"), ("resbias", "typ", ""),
        ("lgiip3", "slow_hot", ""), ("sweep", "typ", "")}
    iip3 = [run for run in runs if run["bench"] == "iip3"
            and run["tstep"] == pytest.approx(14.2e-12)]
    assert iip3[0]["values"]["iip3_900k_dbm"] == pytest.approx(4.42)


def test_the_decks_step_passes_within_a_tenth_of_a_decibel():
    print("14.2 ps against 7.1 and 3.55 ps")
    rows, faults = stepcheck.judge(stepcheck.read_runs(CASE), 14.2e-12)
    assert faults == []
    table = rows_by_figure(rows)
    near = table[("iip3", "typ", "iip3_900k_dbm")]
    assert near["values"] == pytest.approx([4.42, 4.365, 4.345])
    assert near["changes"] == pytest.approx([0.075, 0.02])
    assert near["zero"] == pytest.approx((4 * 4.345 - 4.365) / 3)
    advantage = table[("resbias", "typ", "advantage_db")]
    assert advantage["changes"][0] == pytest.approx(0.06)
    sweep = table[("sweep", "typ", "iip3_dbm")]
    assert sweep["values"] == pytest.approx([5.125, 5.098, 5.091])
    assert sweep["changes"] == pytest.approx([0.034, 0.007])
    assert len(rows) == 6


def test_a_coarser_step_fails_where_a_figure_moves():
    print("28.4 ps against 14.2 and 7.1 ps")
    rows, faults = stepcheck.judge(stepcheck.read_runs(CASE), 28.4e-12)
    assert len(faults) == 4
    assert faults.count("sweep at typ: no run at 28.4 ps") == 1
    assert sum("28.4 to 7.1 ps" in fault for fault in faults) == 3
    assert not any("lg_iip3_dbm" in fault for fault in faults)
    assert not any("spread_db" in fault for fault in faults)
    table = rows_by_figure(rows)
    assert table[("iip3", "typ", "iip3_900k_dbm")]["changes"][0] == \
        pytest.approx(0.355)


def test_missing_runs_and_steps_fail():
    print("a missing corner, and a step that has no run")
    runs = stepcheck.read_runs(CASE)
    _, faults = stepcheck.judge(runs, 14.2e-12,
                                expect=[("iip3", "fast_cold", "8p")])
    assert faults == ["no runs of iip3 at fast_cold with 8p"]
    _, faults = stepcheck.judge(runs, 10e-12)
    assert len(faults) == 12


def test_a_run_at_another_step_or_without_figures_fails(tmp_path):
    print("a 7.1 ps run whose post read 14.2 ps, and one that printed nothing")
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    log = case / "iip3-typ/spec/iip3/typ_cport_10p_tstep_7.1p/post.log"
    log.write_text(log.read_text().replace("step_ps = 7.1", "step_ps = 14.2"))
    (case / "resbias/spec/resbias/typ_tstep_3.55p/post.log").unlink()
    _, faults = stepcheck.judge(stepcheck.read_runs(case), 14.2e-12)
    assert len(faults) == 2
    assert "ran at 14.2 ps" in faults[0]
    assert "no figures" in faults[1]


def test_main_prints_the_table_and_exits_with_the_verdict(tmp_path, capsys):
    record = tmp_path / "stepcheck.txt"
    assert stepcheck.main([str(CASE), "--step", "14.2p",
                           "--record", str(record)]) == 0
    out = capsys.readouterr().out
    assert "step check: PASS" in out
    assert record.read_text() == out
    assert stepcheck.main([str(CASE), "--step", "28.4p"]) == 1
    assert "step check: FAIL" in capsys.readouterr().out
    assert stepcheck.main([str(tmp_path / "absent"), "--step", "14.2p"]) == 2
    print("the command line at 14.2 and 28.4 ps")


def test_the_decks_and_the_model_bench_steps():
    print("benches/*.sp and modelbench: iip3 and resbias 35.5 ps, "
          "lgiip3 17.75 ps; the sweep bench 28.4 ps")
    from zamterm import modelbench
    steps = stepcheck.deck_steps(ROOT / "benches")
    assert steps == {"iip3": pytest.approx(35.5e-12),
                     "resbias": pytest.approx(35.5e-12),
                     "lgiip3": pytest.approx(17.75e-12),
                     "sweep": pytest.approx(28.4e-12)}
    assert modelbench.TWO_TONE_STEP == pytest.approx(steps["iip3"])


def test_each_bench_is_judged_at_its_own_step():
    print("iip3 and resbias judged from 28.4 ps, lgiip3 and the sweep from "
          "14.2 ps")
    rows, faults = stepcheck.judge(stepcheck.read_runs(CASE), {
        "iip3": 28.4e-12, "resbias": 28.4e-12, "lgiip3": 14.2e-12,
        "sweep": 14.2e-12})
    assert len(faults) == 3
    assert not any("lgiip3" in fault or "sweep" in fault for fault in faults)
    lg = rows_by_figure(rows)[("lgiip3", "slow_hot", "lg_iip3_dbm")]
    assert lg["steps"] == pytest.approx((14.2e-12, 7.1e-12, 3.55e-12))
