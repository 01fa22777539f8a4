#!/usr/bin/env python3
"""Reduce an extracted netlist for the whole-circuit transients: parallel MOS fingers become one
device, and dummies (every terminal on one net) are dropped. Every wiring capacitor and every
net stays. Note that the kit's MOS models scale the outer-fringe capacitance by 1/ng, so a merged
device has less gate capacitance than its fingers did as separate devices.

Parallel: the same model, gate, bulk and L, and the same pair of drain/source nets (in either
order). The merged device has the summed W, as, ad, ps and pd, and ng = the number of fingers,
so that the model sees each finger's width (w/ng) as drawn. Its one mismatch draw has the sigma
of the summed area, as the fingers' independent draws add up to.

    python3 layout/reduce.py IN.spice OUT.spice
"""
import re
import sys

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUM = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


class ReduceError(RuntimeError):
    pass


def value(text):
    m = NUM.match(text)
    if not m:
        raise ReduceError(f"not a number: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def reduce_netlist(text):
    """Returns (reduced text, devices in, devices out)."""
    out, groups, order, n_in = [], {}, [], 0
    for line in text.splitlines():
        f = line.split()
        if not f or not f[0][0] in "Xx" or len(f) < 6 or not f[5].startswith("sg13_"):
            out.append((None, line))
            continue
        n_in += 1
        d, g, s, b, model = f[1:6]
        params = {}
        for p in f[6:]:
            if "=" not in p:
                raise ReduceError(f"unparsed device parameter {p!r} in: {line}")
            k, v = p.split("=", 1)
            params[k.lower()] = v
        if "w" not in params or "l" not in params:
            raise ReduceError(f"device without w or l: {line}")
        if "ng" in params or "m" in params:
            raise ReduceError(f"device already has ng or m: {line}")
        if d == g == s == b:
            continue  # a dummy: all terminals on one net
        key = (model, g, b, tuple(sorted((d, s))), params["l"])
        if key not in groups:
            groups[key] = {"d": d, "s": s, "w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0,
                           "pd": 0.0, "other": {k: v for k, v in params.items()
                                                if k not in ("w", "l", "as", "ad", "ps", "pd")}}
            order.append(key)
            out.append((key, None))
        grp = groups[key]
        grp["w"] += value(params["w"])
        grp["ng"] += 1
        same = d == grp["d"]  # a finger drawn the other way round swaps its drain and source
        for a, b_ in (("as", "ad"), ("ps", "pd")):
            va, vb = value(params.get(a, "0")), value(params.get(b_, "0"))
            grp[a] += va if same else vb
            grp[b_] += vb if same else va
    lines, n_out = [], 0
    for key, line in out:
        if key is None:
            lines.append(line)
            continue
        grp = groups[key]
        model, g, b, _, l_ = key
        n_out += 1
        extra = " ".join(f"{k}={v}" for k, v in grp["other"].items())
        lines.append(f"XR{n_out} {grp['d']} {g} {grp['s']} {b} {model} w={grp['w']:.6g} l={l_} "
                     f"ng={grp['ng']} as={grp['as']:.6g} ad={grp['ad']:.6g} ps={grp['ps']:.6g} "
                     f"pd={grp['pd']:.6g} {extra}".rstrip())
    return "\n".join(lines) + "\n", n_in, n_out


def main(argv):
    if len(argv) != 3:
        raise ReduceError("usage: reduce.py IN.spice OUT.spice")
    with open(argv[1]) as fh:
        text, n_in, n_out = reduce_netlist(fh.read())
    if n_in == 0:
        raise ReduceError(f"{argv[1]}: no kit MOS devices")
    with open(argv[2], "w") as fh:
        fh.write(f"* reduced by layout/reduce.py from {argv[1]}: {n_in} devices in, {n_out} out\n")
        fh.write(text)
    print(f"{argv[2]}: {n_in} devices in, {n_out} out")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ReduceError, OSError) as exc:
        print(f"reduce: {exc}", file=sys.stderr)
        sys.exit(1)
