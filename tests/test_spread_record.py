"""Tests of the spread record's writer (tools/spread_record.py): the spread and the goals from a
set of run folders with known figures, and a missing run, which must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spread_record as R  # noqa: E402

X = {"tt": 1.00, "slow_hot": 0.96, "slow_cold": 1.03, "fast_cold": 0.98}


def write_run(root, bench, corner, figs):
    d = os.path.join(root, f"{bench}.{corner}", "spec", bench, corner)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "command.log"), "w") as fh:
        fh.write("ngspice chatter that is no figure\n")
        for k, v in figs.items():
            fh.write(f"{k} = {v}\n")


def spread_figs(x):
    f = {"code": 15, "x_trim": 1.0, "x": x, "x_p1": 1.02 * x, "itail_trim_ma": 1.5, "itail_corner_ma": 1.6,
         "vtail_corner_v": 0.5, "g_corner_ms": 3.3 * x, "gl_corner_ms": 3.3, "pair_slope": 0.66}
    for step in ("temp", "supply"):
        for part in ("", "_line", "_pair", "_tail", "_itail", "_iref", "_idac", "_imirror"):
            f[f"{step}{part}_pct"] = 0.0
    return f


def make_root(tmp_path, xs=X, skip=(), codes=None):
    root = str(tmp_path)
    for c in R.CORNERS + R.CROSSINGS + R.GRID_ONLY:
        if ("spread", c) not in skip:
            write_run(root, "spread", c, spread_figs(xs.get(c, 1.0)))
    for c in R.CORNERS + R.TRIMMED_CROSSINGS + R.GRID_ONLY:
        if ("trimmed", c) not in skip:
            write_run(root, "trimmed", c, {"code": (codes or {}).get(c, 15), "il_db": 3.0, "nf_db": 12.0, "stable_gamma": 0.9,
                                           "fc_ghz": 6.1, "bw_ghz": 1.3})
    for c in R.CORNERS:
        write_run(root, "bias_vdd", c, {"itail_vdd_pct": 2.0})
    if ("trimmed", "tt") not in skip:
        with open(os.path.join(root, "trimmed.tt", "spec", "trimmed", "tt", "cells.spice"), "w") as fh:
            fh.write("* The cells of bench trimmed\n* pair, extracted by the project\n* pair\n"
                     ".subckt pair a b tail vss\n.ends pair\n")
    return root


def test_spread_goal_from_the_four_corners(tmp_path, capsys):
    assert R.main(["spread_record.py", make_root(tmp_path)]) == 0
    out = capsys.readouterr().out
    line = next(ln for ln in out.splitlines() if ln.startswith("| x's spread") and "onset code" in ln)
    assert "1.0729 (slow_cold 1.0300 over slow_hot 0.9600)" in line and line.endswith("| missed |")


def test_spread_goal_met_either_order(tmp_path, capsys):
    xs = {"tt": 1.02, "slow_hot": 1.00, "slow_cold": 0.99, "fast_cold": 1.03}
    assert R.main(["spread_record.py", make_root(tmp_path, xs)]) == 0
    line = next(ln for ln in capsys.readouterr().out.splitlines()
                if ln.startswith("| x's spread") and "onset code" in ln)
    assert "(fast_cold 1.0300 over slow_cold 0.9900)" in line and line.endswith("| met |")


def test_a_missing_run_fails_and_is_listed(tmp_path, capsys):
    root = make_root(tmp_path, skip={("trimmed", "slow_hot"), ("spread", "tt")})
    assert R.main(["spread_record.py", root]) == 1
    out = capsys.readouterr().out
    assert "## Missing" in out and "trimmed at slow_hot" in out and "spread at tt" in out
    assert "not measured" in out


def test_a_garbled_figure_fails(tmp_path, capsys):
    root = make_root(tmp_path)
    write_run(root, "trimmed", "tt", {"code": 15, "il_db": "abc", "nf_db": 12.0})
    assert R.main(["spread_record.py", root]) == 1
    assert "trimmed at tt printed no il_db" in capsys.readouterr().out


def test_the_record_names_what_it_simulated(tmp_path, capsys):
    assert R.main(["spread_record.py", make_root(tmp_path)]) == 0
    assert "Netlists: transistors, every leaf extracted (pair; the kit's  from their layout)" \
        in capsys.readouterr().out


def test_spread_at_the_trimmed_codes_takes_one_code_up(tmp_path, capsys):
    # slow_hot trimmed one code above its onset: its x there is 1.02 x 0.96 = 0.9792
    root = make_root(tmp_path, codes={"slow_hot": 16})
    assert R.main(["spread_record.py", root]) == 0
    line = next(ln for ln in capsys.readouterr().out.splitlines() if "trimmed dice's codes" in ln)
    assert "1.0519 (slow_cold 1.0300 over slow_hot 0.9792)" in line and line.endswith("| missed |")


def test_a_trim_two_codes_off_fails(tmp_path, capsys):
    root = make_root(tmp_path, codes={"fast_cold": 17})
    assert R.main(["spread_record.py", root]) == 1
    assert "holds code 17, not the onset 15 or one above" in capsys.readouterr().out
