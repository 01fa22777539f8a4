"""Tests of the command benches' own checks (bench/trimlib.py): the same-die comparison, the
composition inliner and the trim run's reading, on small inputs with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import meas  # noqa: E402
import onset as O  # noqa: E402
import trimlib as T  # noqa: E402

N = len(T.PROBES)


def probes(values):
    return {f"probe{i}_delvto": v for i, v in enumerate(values)}


def test_same_die_accepts_equal_draws():
    vals = [1.5e-3, -2.0e-3, 0.7e-3, -0.1e-3][:N]
    T.same_die(probes(vals), probes(list(vals)))


@pytest.mark.parametrize("k", range(N))
def test_same_die_rejects_one_different_draw_either_order(k):
    a = [1.5e-3, -2.0e-3, 0.7e-3, -0.1e-3][:N]
    b = list(a)
    b[k] = a[k] + 1e-4
    with pytest.raises(T.BenchError):
        T.same_die(probes(a), probes(b))
    with pytest.raises(T.BenchError):
        T.same_die(probes(b), probes(a))


def test_same_die_rejects_missing_probe():
    a = probes([0.0] * N)
    b = dict(a)
    del b["probe0_delvto"]
    with pytest.raises(T.BenchError):
        T.same_die(a, b)


def test_inline_drops_cell_files_and_keeps_the_rest(tmp_path):
    (tmp_path / "pair.spice").write_text(".subckt pair a b\n.ends\n")
    (tmp_path / "glue.spice").write_text(".include pair.spice\n.subckt glue x\n.ends\n")
    (tmp_path / "top.spice").write_text("* top\n.include glue.spice\n.include 'pair.spice'\nR1 a b 1\n")
    text = T.inline(str(tmp_path / "top.spice"), {"pair"})
    assert ".subckt glue" in text and "R1 a b 1" in text
    assert ".subckt pair" not in text
    assert ".include" not in text


def test_inline_missing_file_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include nothere.spice\n")
    with pytest.raises(OSError):
        T.inline(str(tmp_path / "top.spice"), set())


def test_held_text_ties_each_bit(tmp_path):
    text = T.held_text(0b10110, 1)
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("xtie_")}
    assert lines["xtie_code0"].endswith("sg13g2_tielo")
    assert lines["xtie_code1"].endswith("sg13g2_tiehi")
    assert lines["xtie_code2"].endswith("sg13g2_tiehi")
    assert lines["xtie_code3"].endswith("sg13g2_tielo")
    assert lines["xtie_code4"].endswith("sg13g2_tiehi")
    assert lines["xtie_normal"].endswith("sg13g2_tiehi")
    for n in ("quench", "kick", "det_en", "sample", "strobe"):
        assert lines[f"xtie_{n}"].endswith("sg13g2_tielo")
    # the die comes first: the same expansion order as the trim run
    assert text.splitlines()[0] == T.DIE


def test_env_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(T.BenchError):
        T.env("SIGNOFF_DIR")


# --- the onset bench's search (bench/onset.py): a fake probe with a known onset


def _probe(onset, log):
    def unstable(code):
        log.append(code)
        return code >= onset
    return unstable


@pytest.mark.parametrize("onset,start", [(14, 14), (14, 9), (14, 20), (0, 1), (31, 31), (5, 25), (25, 5)])
def test_bracket_onset_finds_the_onset(onset, start):
    log = []
    assert O.bracket_onset(_probe(onset, log), start) == onset
    assert len(log) == len(set(log))  # no code simulated twice


def test_bracket_onset_no_oscillating_code_fails():
    # nothing oscillates up to 31: the onset is beyond the DAC, unknown, and the bench must fail
    for start in (31, 29, 10):
        with pytest.raises(meas.MeasureError):
            O.bracket_onset(lambda c: False, start)


def test_bracket_onset_non_monotonic_fails():
    with pytest.raises(meas.MeasureError):
        O.bracket_onset(lambda c: c in (12, 13, 15), 13)


# --- record options of the command benches (design review R4, R6)
@pytest.mark.parametrize("argv", [["--trim-ports", "short"], ["--trim-ports"], ["--line-tc", "warm"],
                                  ["--other", "1"]])
def test_record_args_refuse_garbled(argv):
    with pytest.raises(T.BenchError):
        T.parse_record_args(argv)


def test_record_args_set_ports_and_tc():
    saved = dict(T.RECORD)
    try:
        T.parse_record_args(["--trim-ports", "open1", "--line-tc", "0.00353"])
        assert T.RECORD == {"trim_ports": "open1", "line_tc": 0.00353, "wave": False}
        T.parse_record_args(["--wave"])
        assert T.RECORD["wave"] is True
    finally:
        T.RECORD.update(saved)
