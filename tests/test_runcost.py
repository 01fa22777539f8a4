"""Tests of the sign-off cost report (tools/runcost.py) on small run folders with known times."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runcost as R  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T0 = 1_800_000_000.0      # start of every fake run (s since the epoch)



def report(root):
    """The report's lines and its failures' messages."""
    lines, fails = R.report(root)
    return lines, [f for _, f in fails]


def no_pending(tmp_path):
    """An empty pending list, so that no budget's miss stands open."""
    p = tmp_path / "pending_none"
    p.write_text("# no open items\n")
    return str(p)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def ngspice_log(rows):
    """A minimal ngspice batch log with one analysis of `rows` points."""
    return ("\nNote: No compatibility mode selected!\n\n\nCircuit: * fake\n\n"
            f"No. of Data Rows : {rows}\nx = 1\n")


def run_folder(root, rel, wall_s, logs, kind="command", cmd=True, main_log=None):
    """A finished run folder: its .cmd at T0, its main log wall_s later; logs: NAME.log -> text
    (a NAME.sp deck is written beside each ngspice log of a command bench)."""
    folder = os.path.join(str(root), rel)
    os.makedirs(folder, exist_ok=True)
    log = "command.log" if kind == "command" else "run.log"
    for name, text in logs.items():
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)
        if kind == "command" and R.is_ngspice_log(text):
            open(os.path.join(folder, name[:-4] + ".sp"), "w").close()
    if kind == "command":
        with open(os.path.join(folder, log), "w") as f:
            f.write("code = 16\n" if main_log is None else main_log)
    if cmd:
        with open(os.path.join(folder, log + ".cmd"), "w") as f:
            f.write("cd /x && true\n")
        os.utime(os.path.join(folder, log + ".cmd"), (T0, T0))
    os.utime(os.path.join(folder, log), (T0 + wall_s, T0 + wall_s))
    return folder


def trimmed_run(root, rel, wall_s, trim_rows=1200):
    return run_folder(root, rel, wall_s, {"trim.log": ngspice_log(trim_rows),
                                          "measure.log": case("runcost_measure.log")})


def two_runs(root):
    """A trimmed run of 30 s (trim 1200 rows; measure 601 + 3003; a vvp log that is no ngspice
    log) and a plain deck of 90 s (5000 rows)."""
    run_folder(root, "sikar/spec/trimmed/tt", 30,
               {"trim.log": case("runcost_trim.log"), "measure.log": case("runcost_measure.log"),
                "model_tb.log": case("runcost_vvp.log")})
    run_folder(root, "sikar/spec/cmp_offset/tt", 90, {"run.log": case("runcost_deck.log")},
               kind="deck")


def runs_of(root):
    own, copies, _ = R.find_runs(str(root))
    return ([R.Run(f, lb, c, False) for f, lb, c in own]
            + [R.Run(f, lb, c, True) for f, lb, c in copies])


def test_known_answer_core_minutes_rows_and_trim_rows(tmp_path):
    two_runs(tmp_path)
    runs = {r.label.split(os.sep)[2]: r for r in runs_of(tmp_path)}
    t, d = runs["trimmed"], runs["cmp_offset"]
    assert t.wall_s == pytest.approx(30.0, abs=0.01) and d.wall_s == pytest.approx(90.0, abs=0.01)
    assert t.rows == 1200 + 601 + 3003 and t.n_logs == 2          # the vvp log is not counted
    assert t.trim_rows == 1200                                    # trim.log alone
    assert d.rows == 5000 and d.trim_rows is None and d.n_logs == 1
    s = R.summarise(list(runs.values()))["sikar"]
    assert s["core_min"] == pytest.approx(2.0, abs=1e-3)
    assert (s["runs"], s["trim"], s["max_trim_rows"]) == (2, 1, 1200)
    lines, fails = report(str(tmp_path))
    assert fails == []
    assert lines[-1] == "total: 2.0 core-minutes over 1 configurations"
    assert any("sikar: 2 runs (0 in fault copies), 1 trim-class" in ln and "largest trim run 1200 rows"
               in ln and "2.0 core-minutes" in ln for ln in lines)


def test_command_log_is_not_an_ngspice_log(tmp_path):
    run_folder(tmp_path, "sikar/spec/trimmed/tt", 30, {"trim.log": ngspice_log(1200)},
               main_log="No. of Data Rows : 999\n")
    (r,) = runs_of(tmp_path)
    assert r.rows == 1200 and r.n_logs == 1


@pytest.mark.parametrize("big_first", [True, False])
def test_sorting_and_maxima_either_order(tmp_path, big_first):
    big, small = ("a_run", "z_run") if big_first else ("z_run", "a_run")
    trimmed_run(tmp_path, f"sikar/spec/trimmed/{big}", 90, trim_rows=4000)
    trimmed_run(tmp_path, f"sikar/spec/trimmed/{small}", 30, trim_rows=1200)
    run_folder(tmp_path, "pair/spec/pair_y/tt", 60, {"run.log": case("runcost_deck.log")}, kind="deck")
    lines, fails = report(str(tmp_path))
    assert fails == []
    table = [ln for ln in lines if ln.rstrip().endswith(("a_run", "z_run", "tt"))]
    assert [ln.split()[-1].split(os.sep)[-1] for ln in table] == [small, "tt", big]
    assert [float(ln.split()[0]) for ln in table] == [30.0, 60.0, 90.0]
    assert [int(ln.split()[2]) for ln in table if ln.split()[2] != "-"] == [1200, 4000]
    per = R.summarise(runs_of(tmp_path))
    assert per["sikar"]["max_trim_rows"] == 4000 and per["pair"]["max_trim_rows"] is None
    assert per["sikar"]["core_min"] == pytest.approx(2.0, abs=1e-3)
    assert per["pair"]["core_min"] == pytest.approx(1.0, abs=1e-3)
    assert lines[-1] == "total: 3.0 core-minutes over 2 configurations"


def test_garbled_data_rows_line_fails(tmp_path):
    with pytest.raises(R.RunCostError, match="unparsed"):
        R.data_rows(case("runcost_rows_garbled.log"), "measure.log")
    with pytest.raises(R.RunCostError, match="unparsed"):
        R.data_rows("Circuit: * x\nNo. of Data Rows :\n", "x.log")
    run_folder(tmp_path, "sikar/spec/trimmed/tt", 30,
               {"trim.log": ngspice_log(1200), "measure.log": case("runcost_rows_garbled.log")})
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 1


def test_ngspice_log_without_data_rows_fails(tmp_path):
    run_folder(tmp_path, "sikar/spec/cmp_offset/tt", 30,
               {"run.log": "\nNote: No compatibility mode selected!\n\n\nCircuit: * x\nError: aborted\n"},
               kind="deck")
    lines, fails = report(str(tmp_path))
    assert any("no 'No. of Data Rows' line" in f for f in fails)
    assert not any(ln.startswith("total:") for ln in lines)


def test_missing_cmd_fails(tmp_path, capsys):
    two_runs(tmp_path)
    os.remove(os.path.join(tmp_path, "sikar", "spec", "cmp_offset", "tt", "run.log.cmd"))
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 1
    assert "run.log.cmd missing" in capsys.readouterr().err


def test_missing_or_empty_log_fails(tmp_path):
    folder = trimmed_run(tmp_path, "sikar/spec/trimmed/tt", 30)
    os.remove(os.path.join(folder, "command.log"))
    _, fails = report(str(tmp_path))
    assert any("command.log missing" in f for f in fails)
    trimmed_run(tmp_path, "sikar/spec/trimmed/ss", 30)
    with open(os.path.join(tmp_path, "sikar/spec/trimmed/ss/measure.log"), "w"):
        pass                                         # an empty ngspice log beside measure.sp
    _, fails = report(str(tmp_path))
    assert any("measure.log" in f and "empty" in f for f in fails)


def test_no_run_folder_fails(tmp_path, capsys):
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 1
    os.makedirs(os.path.join(tmp_path, "dac.extract.dac", "cells", "dac"))
    open(os.path.join(tmp_path, "dac.extract.dac", "cells", "dac", "netgen.log.cmd"), "w").close()
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 1
    assert R.main(["--pending", no_pending(tmp_path), "--root", os.path.join(str(tmp_path), "absent")]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_trim_run_above_row_budget_fails(tmp_path):
    trimmed_run(tmp_path, "sikar/spec/trimmed/tt", 30, trim_rows=60000)
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 0                 # at the budget
    trimmed_run(tmp_path, "sikar/spec/trimmed/ss", 30, trim_rows=60001)
    _, fails = report(str(tmp_path))
    assert len(fails) == 1 and "60001" in fails[0] and "--max-trim-rows" in fails[0]
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path), "--max-trim-rows", "sikar=70000"]) == 0
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path), "--max-trim-rows", "70000",
                   "--max-trim-rows", "sikar=50000"]) == 1      # the named budget wins


def test_too_many_trim_class_runs_fails_faults_included(tmp_path):
    for i in range(17):
        trimmed_run(tmp_path, f"sikar/spec/trimmed/tt_sample_{i}", 30)
    run_folder(tmp_path, "sikar/spec/cmp_offset/tt", 30, {"run.log": case("runcost_deck.log")},
               kind="deck")                                      # not trim-class
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 0
    trimmed_run(tmp_path, "sikar.fault.x/spec/trimmed/tt", 30)    # a fault's rerun in a copy
    lines, fails = report(str(tmp_path))
    assert len(fails) == 1 and "18 trim-class runs (1 in fault copies)" in fails[0]
    assert any("sikar: 19 runs (1 in fault copies), 18 trim-class" in ln for ln in lines)
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path), "--max-trim-runs", "sikar=18"]) == 0
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path), "--max-trim-runs", "17"]) == 1


def test_budget_naming_an_absent_configuration_fails(tmp_path):
    trimmed_run(tmp_path, "pair/spec/trimmed/tt", 30)
    _, fails = report(str(tmp_path))                            # default: sikar=17
    assert len(fails) == 1 and "no run folder of configuration sikar" in fails[0]
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path), "--max-trim-runs", "pair=1"]) == 0


@pytest.mark.parametrize("value", ["sikar:17", "sikar=", "=17", "17.5", "sikar=-1", ""])
def test_garbled_budget_fails(tmp_path, value):
    trimmed_run(tmp_path, "sikar/spec/trimmed/tt", 30)
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path), "--max-trim-runs", value]) == 1


def test_log_beside_its_deck_must_be_ngspice(tmp_path):
    folder = trimmed_run(tmp_path, "sikar/spec/trimmed/tt", 30)
    with open(os.path.join(folder, "use.log"), "w") as f:
        f.write(case("runcost_vvp.log"))
    open(os.path.join(folder, "use.sp"), "w").close()
    _, fails = report(str(tmp_path))
    assert any("use.log" in f and "not an ngspice log" in f for f in fails)


def test_budget_miss_listed_in_pending_stands_open(tmp_path, capsys):
    trimmed_run(tmp_path, "sikar/spec/trimmed/tt", 30, trim_rows=45000)
    listed = tmp_path / "pending_h5"
    listed.write_text("# open items\nreview_h5_points    trim runs over 60000 rows at ss and ff\n")
    # met, yet listed: the row must go
    assert R.main(["--pending", str(listed), "--root", str(tmp_path)]) == 1
    assert "remove the row" in capsys.readouterr().err
    # over the budget and listed: open, printed, not failing
    trimmed_run(tmp_path, "sikar/spec/trimmed/ff", 30, trim_rows=73639)
    assert R.main(["--pending", str(listed), "--root", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "over budget, listed" in out and "73639" in out and "review_h5_points" in out
    # over the budget and not listed: fails
    assert R.main(["--pending", no_pending(tmp_path), "--root", str(tmp_path)]) == 1
    # a missing pending list fails
    assert R.main(["--pending", str(tmp_path / "absent"), "--root", str(tmp_path)]) == 1
