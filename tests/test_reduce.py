"""Tests of the extracted-netlist reduction (layout/reduce.py) on small netlists with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import reduce as R  # noqa: E402

NET = """* t
.subckt t a b s vss
Cw0 a vss 1.5e-15
X0 a g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=4p pd=7u as=8p ps=9u w=3u l=0.13u pre_layout=0
X2 b g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u pre_layout=0
X3 a g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=4u pre_layout=0
.ends t
"""


def _devices(text):
    return [ln.split() for ln in text.splitlines() if ln.startswith("XR")]


def test_parallel_fingers_merge_with_swapped_drain_and_source():
    text, n_in, n_out = R.reduce_netlist(NET)
    assert (n_in, n_out) == (5, 3)
    devs = _devices(text)
    first = devs[0]
    assert first[1:5] == ["a", "g", "s", "vss"]
    p = dict(x.split("=") for x in first[6:])
    assert float(p["w"]) == pytest.approx(5e-6)
    assert p["ng"] == "2"
    # X1 is drawn the other way round: its as (8p, on a) adds to the merged device's ad (a side)
    assert float(p["ad"]) == pytest.approx(1e-12 + 8e-12)
    assert float(p["as"]) == pytest.approx(2e-12 + 4e-12)
    assert float(p["pd"]) == pytest.approx(3e-6 + 9e-6)


def test_other_drain_or_length_is_not_merged_and_dummies_go():
    text, _, _ = R.reduce_netlist(NET)
    devs = _devices(text)
    assert [d[1] for d in devs] == ["a", "b", "a"]
    assert [dict(x.split("=") for x in d[6:])["l"] for d in devs] == ["0.13u", "0.13u", "0.5u"]
    assert "vss vss vss vss" not in text
    assert "Cw0 a vss 1.5e-15" in text  # wiring capacitance kept


@pytest.mark.parametrize("bad", [
    "X0 a g s vss sg13_lv_nmos w=2u l=0.13u junk",
    "X0 a g s vss sg13_lv_nmos l=0.13u",
    "X0 a g s vss sg13_lv_nmos w=2x l=0.13u",
    "X0 a g s vss sg13_lv_nmos w=2u l=0.13u ng=2",
])
def test_garbled_device_fails(bad):
    with pytest.raises(R.ReduceError):
        R.reduce_netlist(bad + "\n")


def test_file_without_devices_fails(tmp_path):
    p = tmp_path / "empty.spice"
    p.write_text("* nothing\n")
    with pytest.raises(R.ReduceError):
        R.main(["reduce.py", str(p), str(tmp_path / "out.spice")])
