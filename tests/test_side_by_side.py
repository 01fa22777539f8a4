"""Tests of the side-by-side records (tools/side_by_side.py): pairs matched by corner and sample,
differences written, and a side missing or garbled written as missing with a failing exit."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import side_by_side as S  # noqa: E402


def run(root, bench, name, figs, rows=None):
    d = root / "spec" / bench / name
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()) + "noise on stderr\n")
    if rows is not None:
        (d / "trim.log").write_text(f"Circuit: x\nNo. of Data Rows : {rows}\ncode = 1\n")
    return d


TRIALS = {"trial1_code": 16, "trial1_mv": 12.09, "trial2_code": 8, "trial2_mv": -6.94}


def test_run_key_reads_corner_and_sample():
    assert S.run_key("tt") == ("tt", 0)
    assert S.run_key("tt_sample_3") == ("tt", 3)
    assert S.run_key("slow_hot_temp_27_vdd_1.2") == ("slow_hot", 0)
    assert S.run_key("tt_temp_27_vdd_1.2_sample_12") == ("tt", 12)
    with pytest.raises(S.RecordError):
        S.run_key("TT-1")


def test_step_pairs_and_differences(tmp_path, capsys):
    base = dict(code=16, onset_code=15, quiet_margin_mv=6.79, fc_ghz=6.1386, il_db=-0.101, bw_ghz=0.9948,
                nf_db=10.734, decay_ns=2.0, **TRIALS)
    run(tmp_path / "a", "trimmed_ref", "tt", base, rows=113312)
    run(tmp_path / "a", "trimmed", "tt", dict(base, trial2_mv=-6.95, il_db=-0.103), rows=45119)
    run(tmp_path / "b", "whole_ref", "tt", dict(code=16, flag=1, gain_db=-0.205, quiet_uv=3.1), rows=113312)
    run(tmp_path / "b", "whole", "tt", dict(code=16, flag=1, gain_db=-0.205, quiet_uv=3.1), rows=45119)
    assert S.main(["step", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    line = [ln for ln in out.splitlines() if ln.startswith("| tt |") and "trials" in ln or
            ln.startswith("| tt | 16 | 2 trials")][0]
    assert "codes equal, max 0.010 mV" in line           # |-6.95 - -6.94|, not the other trial
    assert "-0.101 / -0.103 (-0.002)" in line             # ref first, then the sign-off's, signed
    assert "113312 / 45119" in line


def test_step_trial_codes_that_differ_are_said(tmp_path, capsys):
    run(tmp_path, "trimmed_ref", "ff", dict(code=10, **TRIALS), rows=137260)
    run(tmp_path, "trimmed", "ff", dict(code=11, **dict(TRIALS, trial2_code=9)), rows=73639)
    S.main(["step", str(tmp_path)])
    out = capsys.readouterr().out
    assert "codes DIFFER" in out and "10 / 11 (+1)" in out


@pytest.mark.parametrize("damage", ["no_ref", "no_figures", "no_trials"])
def test_step_missing_side_is_written_and_fails(tmp_path, capsys, damage):
    if damage != "no_ref":
        run(tmp_path, "trimmed_ref", "tt", dict(code=16, **TRIALS) if damage != "no_trials" else {"code": 16},
            rows=1000)
    d = run(tmp_path, "trimmed", "tt", dict(code=16, **TRIALS), rows=900)
    if damage == "no_figures":
        (d / "command.log").write_text("trimmed: ngspice failed\n")
    assert S.main(["step", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out


def test_no_runs_fails(tmp_path):
    assert S.main(["step", str(tmp_path)]) == 1
    assert S.main(["moved", str(tmp_path), str(tmp_path)]) == 1
    assert S.main(["other"]) == 1


def test_moved_maps_old_benches_and_the_slow_cold_trim_point(tmp_path, capsys):
    old, new = tmp_path / "old", tmp_path / "new"
    figs = dict(code=21, onset_code=21, code_error=0, flip_error=0, quiet_margin_mv=5.41, fc_ghz=6.07,
                nf_db=12.55, il_db=1.77, bw_ghz=1.22, decay_ns=1.68, idd_ma=4.1)
    for c in ("slow_hot", "slow_cold"):
        run(old, "noise", c, dict(fc_ghz=6.07, nf_db=12.55))
        run(old, "trimmed", c, dict(fc_ghz=6.07, il_db=1.77, bw_ghz=1.22, decay_ns=1.68, idd_ma=4.1))
        run(new, "trimmed", c, dict(figs, quiet_margin_mv=6.6) if c == "slow_cold" else figs)
    run(old, "onset", "slow_hot_temp_27_vdd_1.2", dict(code=21, onset_code=21, code_error=0))
    run(old, "det_onset", "slow_hot_temp_27_vdd_1.2", dict(onset_code=21, flip_error=0, quiet_margin_mv=5.41))
    assert S.main(["moved", str(old), str(new)]) == 0
    out = capsys.readouterr().out
    assert "| slow_cold | quiet_margin_mv | 5.41 (det_onset) | 6.6 | +1.19 |" in out
    assert "| slow_hot | quiet_margin_mv | 5.41 (det_onset) | 5.41 |  |" in out


def test_fault_reruns_are_left_out(tmp_path, capsys):
    run(tmp_path, "trimmed_ref", "tt", dict(code=16, **TRIALS), rows=1000)
    run(tmp_path, "trimmed", "tt", dict(code=16, **TRIALS), rows=900)
    run(tmp_path / "faults" / "swap" / "run", "trimmed", "tt", dict(code=3, **TRIALS), rows=900)
    S.main(["step", str(tmp_path)])
    out = capsys.readouterr().out
    assert "16 / 16" in out and "16 / 3" not in out


DRAWN_FIGS = dict(code=16, onset_code=15, flip_error=1, quiet_margin_mv=6.79, fc_ghz=6.111, il_db=2.68,
                  bw_ghz=1.242, nf_db=11.27, decay_ns=1.72, idd_ma=3.95, stable_gamma=0.858, mu_min=-0.45,
                  gamma_decay_ns=4.6, open_decay_ns=30.0)


def plain(root, bench, name, figs):
    d = root / "spec" / bench / name
    d.mkdir(parents=True)
    (d / "run.log").write_text("Circuit: x\n" + "".join(f"{k} = {v}\n" for k, v in figs.items()))


def drawn_runs(tmp_path, drawn_changes):
    for side, ch in (("sch", {}), ("drw", drawn_changes)):
        run(tmp_path / side, "trimmed", "tt", dict(DRAWN_FIGS, **ch), rows=47000)
        for bench, figs in S.DRAWN_BLOCKS:
            plain(tmp_path / side, bench, "tt", {f: (2.5 if side == "sch" else 2.25) for f in figs})


def test_drawn_lists_moves_beyond_noise_only(tmp_path, capsys):
    # fc up by 12 MHz and the quiet margin down 0.05 mV are moves; 0.01 mV of margin is noise
    drawn_runs(tmp_path, dict(fc_ghz=6.123, quiet_margin_mv=6.74))
    assert S.main(["drawn", str(tmp_path / "sch"), str(tmp_path / "drw")]) == 0
    out = capsys.readouterr().out
    line = [ln for ln in out.splitlines() if ln.startswith("| tt | 16 / 16")][0]
    assert "6.111 / 6.123 (+0.012)" in line                  # schematic first, then drawn, signed
    assert line.endswith("| quiet margin mV, fc GHz |")
    assert "| cmp_offset | os_mv | tt | 2.5 | 2.25 | -0.25 |" in out
    capsys.readouterr()
    drawn_runs(tmp_path / "n", dict(quiet_margin_mv=6.80))
    S.main(["drawn", str(tmp_path / "n" / "sch"), str(tmp_path / "n" / "drw")])
    line = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("| tt | 16 / 16")][0]
    assert line.endswith("| none |")


def test_drawn_missing_side_or_figure_fails(tmp_path, capsys):
    drawn_runs(tmp_path, {})
    # a drawn trim that printed no open_decay_ns, and a block bench with no drawn run
    figs = dict(DRAWN_FIGS)
    del figs["open_decay_ns"]
    (tmp_path / "drw" / "spec" / "trimmed" / "tt" / "command.log").write_text(
        "".join(f"{k} = {v}\n" for k, v in figs.items()))
    import shutil
    shutil.rmtree(tmp_path / "drw" / "spec" / "kick_step")
    assert S.main(["drawn", str(tmp_path / "sch"), str(tmp_path / "drw")]) == 1
    out = capsys.readouterr().out
    assert "30 / missing" in out
    assert "| kick_step | kick_ma | tt | 2.5 | missing |  |" in out


def test_drawn_sample_spread_is_lowest_to_highest_whatever_the_order(tmp_path, capsys):
    for side, first, second in (("sch", 6.9, 6.4), ("drw", 6.5, 7.1)):
        for n, qm in ((1, first), (2, second)):
            run(tmp_path / side, "trimmed", f"tt_sample_{n}", dict(DRAWN_FIGS, quiet_margin_mv=qm), rows=47000)
        for bench, figs in S.DRAWN_BLOCKS:
            plain(tmp_path / side, bench, "tt", {f: 1.0 for f in figs})
    assert S.main(["drawn", str(tmp_path / "sch"), str(tmp_path / "drw")]) == 0
    out = capsys.readouterr().out
    assert "- quiet margin mV: 6.4 to 6.9 / 6.5 to 7.1" in out
    assert "- fc GHz: 6.111 to 6.111 / 6.111 to 6.111" in out
