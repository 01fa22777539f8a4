"""Tests of the command benches' own checks (bench/trimlib.py): the same-die comparison, the
composition inliner and the trim run's reading, on small inputs with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import meas  # noqa: E402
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


# --- the onset search (trimlib.bracket_onset): a fake batch probe with a known onset


def _probe(onset, log):
    def probe(codes):
        log.append(list(codes))
        return {c: c >= onset for c in codes}
    return probe


@pytest.mark.parametrize("onset,start", [(14, 14), (14, 9), (14, 20), (0, 1), (31, 31), (5, 25), (25, 5)])
def test_bracket_onset_finds_the_onset(onset, start):
    log = []
    assert T.bracket_onset(_probe(onset, log), start) == onset
    swept = [c for batch in log for c in batch]
    assert len(swept) == len(set(swept))  # no code simulated twice
    assert log[0] == list(range(max(0, start - 2), min(31, start + 2) + 1))


def test_bracket_onset_batches_are_few():
    # onset 14 from a trim at 20: codes 18..22 (all oscillate), then 14..17, then 10..13
    log = []
    assert T.bracket_onset(_probe(14, log), 20) == 14
    assert log == [[18, 19, 20, 21, 22], [14, 15, 16, 17], [10, 11, 12, 13]]


def test_bracket_onset_no_oscillating_code_fails():
    # nothing oscillates up to 31: the onset is beyond the DAC, unknown, and the bench must fail
    for start in (31, 29, 10):
        with pytest.raises(meas.MeasureError):
            T.bracket_onset(lambda codes: {c: False for c in codes}, start)


def test_bracket_onset_non_monotonic_fails():
    with pytest.raises(meas.MeasureError):
        T.bracket_onset(lambda codes: {c: c in (12, 13, 15) for c in codes}, 13)


def test_bracket_onset_probe_answering_other_codes_fails():
    with pytest.raises(T.BenchError):
        T.bracket_onset(lambda codes: {c + 1: True for c in codes}, 13)


# --- record options of the command benches (design review R4, R6)
@pytest.mark.parametrize("argv", [["--trim-ports", "short"], ["--trim-ports"], ["--line-tc", "warm"],
                                  ["--other", "1"], ["--trim-tmax", "fast"], ["--trim-tmax", "-20"],
                                  ["--trim-tmax"], ["--meas-tmax", "0"]])
def test_record_args_refuse_garbled(argv):
    with pytest.raises(T.BenchError):
        T.parse_record_args(argv)


def test_record_args_set_ports_and_tc():
    saved = dict(T.RECORD)
    try:
        T.parse_record_args(["--trim-ports", "open1", "--line-tc", "0.00353"])
        assert T.RECORD == {"trim_ports": "open1", "line_tc": 0.00353, "line_law": "flat", "wave": False,
                            "trim_tmax_ps": None, "meas_tmax_ps": None, "port_absorber": False}
        assert T.trim_tmax_ps() == T.TRIM_TMAX_PS and T.meas_tmax_ps(10) == 10
        T.parse_record_args(["--wave", "--trim-tmax", "20", "--meas-tmax", "5"])
        assert T.RECORD["wave"] is True
        assert T.trim_tmax_ps() == 20.0 and T.meas_tmax_ps(10) == 5.0
        T.parse_record_args(["--port-absorber"])
        assert T.RECORD["port_absorber"] is True
    finally:
        T.RECORD.update(saved)


# --- the line-loss record's option (design review H6): --line-law flat|sqrtf|constq
@pytest.mark.parametrize("law", ["flat", "sqrtf", "constq"])
def test_record_args_set_line_law(law):
    saved = dict(T.RECORD)
    try:
        assert T.RECORD["line_law"] == "flat"          # the design's fixture unless asked
        T.parse_record_args(["--line-law", law, "--line-tc", "0"])
        assert T.RECORD["line_law"] == law and T.RECORD["line_tc"] == 0.0
    finally:
        T.RECORD.update(saved)


@pytest.mark.parametrize("argv", [["--line-law", "sqrt"], ["--line-law", "FLAT"], ["--line-law", "0.5"],
                                  ["--line-law"], ["--line-tc", "0", "--line-law"]])
def test_record_args_refuse_bad_or_missing_line_law(argv):
    saved = dict(T.RECORD)
    try:
        with pytest.raises(T.BenchError):
            T.parse_record_args(argv)
    finally:
        T.RECORD.update(saved)


@pytest.mark.parametrize("law", ["sqrtf", "constq"])
def test_line_law_replaces_the_design_line_once(law):
    flat = T.inline(os.path.join(T.ROOT, "fixture", "resonator.spice"), set())
    text = T.inline(os.path.join(T.ROOT, "design", "sikar.spice"), set())
    out = T.swap_line_law(text, law, set())
    assert flat not in out
    assert out.count(".subckt resonator a b vdd vss tc=0.0018 td=62.5p z0=34.2 q0=3.4") == 1
    assert f"resonator ({law})" in out
    assert out.replace(T.inline(os.path.join(T.ROOT, "fixture", f"resonator_{law}.spice"), set()), flat) == text


def test_line_law_fails_without_the_design_line():
    text = T.inline(os.path.join(T.ROOT, "design", "sikar.spice"), set())
    flat = T.inline(os.path.join(T.ROOT, "fixture", "resonator.spice"), set())
    for bad in (text.replace(flat, ""), text + flat):     # not inlined, inlined twice
        with pytest.raises(T.BenchError):
            T.swap_line_law(bad, "sqrtf", set())


# --- the trim run's step guard (trimlib.step_guard, guarded)
def test_step_guard_corners_every_step_in_each_window():
    text = T.step_guard(strobes_ns=(910, 1070), step_ps=20, window_ns=1)
    pwl = text.split("pwl(")[1].split(")")[0].replace("\n+", " ").split()
    times = [float(v.rstrip("n")) for v in pwl[0::2]]
    assert times[0] == 0 and times[1] == 910.0 and times[2] == 910.02
    assert times[51] == 911.0 and times[52] == 1070.0 and times[-1] == 1071.0
    assert len(times) == 1 + 2 * 51
    assert all(b > a for a, b in zip(times, times[1:]))      # a PWL's times must rise
    assert "xdut" not in text and "vguard sguard 0" in text   # no node of the die


def test_strobes_follow_the_sequencers_schedule():
    # trim runs of tt: strobe edges seen at 911.19, 1071.19, ... 1551.19 ns (test_en at 600 ns)
    assert T.STROBES_NS[:5] == (910, 1070, 1230, 1390, 1550)
    for te in (911.19e-9, 1071.19e-9, 1551.19e-9, 1711.2e-9):
        assert T.guarded(te)
    for te in (905e-9, 912.5e-9, 1000e-9):
        assert not T.guarded(te)


def write_sp(path, rows):
    with open(path, "w") as fh:
        for r in rows:
            fh.write(" ".join(f"{v:.6e}" for v in r) + "\n")


def test_two_port_read_known_answer_and_bad_files(tmp_path):
    # a series 100 ohm resistor between the ports (tests/test_stability.py series_r): V near 0.75,
    # V far 0.25 from either side; S11 = S22 = 0.5, S21 = S12 = 0.5
    f = [1e9, 2e9, 3e9]
    write_sp(tmp_path / "x_fwd.txt", [[fi, 0.75, 0.0, fi, 0.25, 0.0] for fi in f])
    write_sp(tmp_path / "x_rev.txt", [[fi, 0.25, 0.0, fi, 0.75, 0.0] for fi in f])
    freq, s = T.two_port_read(str(tmp_path), "x")
    assert list(freq) == f
    assert s[:, 0, 0] == pytest.approx([0.5] * 3) and s[:, 1, 0] == pytest.approx([0.5] * 3)
    assert s[:, 0, 1] == pytest.approx([0.5] * 3) and s[:, 1, 1] == pytest.approx([0.5] * 3)
    # the reverse run on another grid, a file of the wrong width, a missing file: all fail
    write_sp(tmp_path / "y_fwd.txt", [[fi, 0.75, 0.0, fi, 0.25, 0.0] for fi in f])
    write_sp(tmp_path / "y_rev.txt", [[fi * 1.01, 0.25, 0.0, fi, 0.75, 0.0] for fi in f])
    write_sp(tmp_path / "z_fwd.txt", [[fi, 0.75, 0.0, 0.25] for fi in f])
    write_sp(tmp_path / "z_rev.txt", [[fi, 0.25, 0.0, 0.75] for fi in f])
    for prefix in ("y", "z"):
        with pytest.raises(T.BenchError):
            T.two_port_read(str(tmp_path), prefix)
    with pytest.raises(OSError):
        T.two_port_read(str(tmp_path), "missing")


NET = """* two forms of one cell: the schematic's and an extracted, reduced one
.subckt kick a1 en vss
XMK a1 en sk vss sg13_lv_nmos w=3u l=0.13u ng=2
XRK sk vss vss rppd w=1u l=3.6u b=0
.ends kick
.subckt peak_det a2 b2 det_en sample outp outn vdd vss
XR3 h ga vdd vss sg13_lv_nmos w=4e-06 l=0.13u ng=2
XR4 vdd gb h vss sg13_lv_nmos w=4e-06 l=0.13u ng=2
X7 ga vb vss rhigh w=0.5u l=10u
X8 gb vb vss rhigh w=0.5u l=10u
.ends peak_det
"""


def test_find_device_by_nets_in_either_form():
    assert T.find_device(NET, "kick", "sg13_lv_nmos", ("en", {"a1", "sk"})) == "xmk"
    # an extracted finger group may list its drain and source the other way round
    assert T.find_device(NET, "peak_det", "sg13_lv_nmos", ("ga", {"vdd", "h"})) == "xr3"
    assert T.find_device(NET, "peak_det", "rhigh", {"vb", "ga"}) == "x7"
    assert T.find_device(NET, "kick", "rppd", {"sk", "vss"}) == "xrk"


@pytest.mark.parametrize("cell,model,pins", [
    ("kick", "sg13_lv_pmos", ("en", {"a1", "sk"})),        # no such device
    ("kick", "sg13_lv_nmos", ("a1", {"en", "sk"})),        # gate and drain swapped
    ("strongarm", "sg13_lv_pmos", ("inp", {"p1", "tail"})),  # no such cell
])
def test_find_device_refuses_what_is_not_there_once(cell, model, pins):
    with pytest.raises(T.BenchError):
        T.find_device(NET, cell, model, pins)


def test_find_device_refuses_two_candidates():
    twice = NET.replace("XR4 vdd gb h", "XR4 vdd ga h")
    with pytest.raises(T.BenchError):
        T.find_device(twice, "peak_det", "sg13_lv_nmos", ("ga", {"vdd", "h"}))


def test_noise_vectors_name_the_found_resistors():
    net = NET + (".subckt cgm_ref nbias vdd vss\nX2 rh s2 vss rppd w=1u l=21.5u\n"
                 "X3 rh vss vss rhigh w=1u l=0.5u\n.ends cgm_ref\n")
    v = T.noise_vectors(net)
    assert len(v) == T.N_NOISE_VECTORS
    assert v[-2:] == ["onoise_n.xdut.xcore.xbias.xref.x2.nr1", "onoise_n.xdut.xcore.xdet.x7.nr1"]


def _cells(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    return str(tmp_path)


def test_cells_simulated_extracted_and_schematic(tmp_path):
    ext = ("* The cells of bench trimmed\n* pair, extracted by the project\n* pair\n.subckt pair a b\n"
           ".ends pair\n* sg13g2_buf_1, extracted by Magic\n.subckt sg13g2_buf_1 A X\n.ends\n")
    assert T.cells_simulated(_cells(tmp_path, ext)) == \
        "transistors, every leaf extracted (pair; the kit's sg13g2_buf_1 from their layout)"
    sch = "* The cells of bench trimmed\n* pair\n.subckt pair a b\n.ends pair\n* dac\n.subckt dac i n\n.ends\n"
    assert T.cells_simulated(_cells(tmp_path, sch)) == "transistors; schematic: pair, dac"
    mixed = ext + "* dac\n.subckt dac i n\n.ends\n"
    assert T.cells_simulated(_cells(tmp_path, mixed)) == \
        "transistors; extracted: pair, sg13g2_buf_1; schematic: dac"


@pytest.mark.parametrize("text", [None, "* nothing here\n.subckt x a\n.ends\n"])
def test_cells_simulated_missing_or_garbled_fails(tmp_path, text):
    run = str(tmp_path) if text is None else _cells(tmp_path, text)
    with pytest.raises(T.BenchError):
        T.cells_simulated(run)
