"""Join the parallel fingers of a Magic-extracted flat netlist into multi-finger devices, as drawn.

$PYTHON_EXE layout/merge_fingers.py build/extracted/CELL.spice OUT.spice
Magic writes every finger as its own device (w = 1u, ng = 1). Fingers with the same model, gate, bulk,
L and pair of source/drain nets are one device of the schematic's form: W adds, ng counts the fingers,
and the junction areas and perimeters add (given, so the kit's model does not compute its own). Every
other instance key of the fingers (Magic's pre_layout=0 above all, which keeps the kit's pre-layout
overlap and fringe allowance off the extracted wiring) is carried to the joined device unchanged;
fingers whose other keys differ are refused, never joined. The wiring capacitors and every other line
are kept as they are. The schematic's multi-finger convention (ng) then holds in simulation too, and a
120-finger switch is one device, not 120.
"""
import sys
from collections import OrderedDict

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")     # the keys that joining adds up; l is in the group's key


class MergeError(Exception):
    """Fingers that would be one device disagree in a key that joining cannot add up."""


def value(v):
    return float(v[:-1]) * SI[v[-1]] if v[-1] in SI else float(v)


def merge_lines(lines):
    """The netlist's lines with each device's fingers joined; returns (lines, fingers, devices)."""
    out, groups, n = [], OrderedDict(), 0
    for line in lines:
        t = line.split()
        if t and t[0].startswith("X") and len(t) > 6 and t[5].startswith("sg13_") and "mos" in t[5]:
            n += 1
            d, g, s, b, model = t[1:6]
            kv = dict(x.split("=", 1) for x in t[6:])
            other = {k: v for k, v in kv.items() if k not in SUMMED and k != "l"}
            key = (model, g, b, kv["l"], tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = {"d": d, "s": s, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0,
                               "ps": 0.0, "other": other, "first": t[0], "at": len(out)}
                out.append(None)
            grp = groups[key]
            if other != grp["other"]:
                raise MergeError(f"{t[0]} and {grp['first']} are fingers of one device ({model}, gate {g}) "
                                 f"but their keys differ: {other} against {grp['other']}")
            same = d == grp["d"]                 # this finger's drain is the group's drain side
            grp["w"] += value(kv["w"])
            grp["ng"] += int(kv.get("ng", 1))
            grp["ad" if same else "as"] += value(kv["ad"])
            grp["pd" if same else "ps"] += value(kv["pd"])
            grp["as" if same else "ad"] += value(kv["as"])
            grp["ps" if same else "pd"] += value(kv["ps"])
        else:
            out.append(line)
    for i, (key, grp) in enumerate(groups.items()):
        model, gate, bulk, l, _ = key
        rest = "".join(f" {k}={v}" for k, v in grp["other"].items())
        out[grp["at"]] = (f"XM{i} {grp['d']} {gate} {grp['s']} {bulk} {model} w={grp['w'] * 1e6:.6g}u l={l} "
                          f"ng={grp['ng']} ad={grp['ad'] * 1e12:.6g}p as={grp['as'] * 1e12:.6g}p "
                          f"pd={grp['pd'] * 1e6:.6g}u ps={grp['ps'] * 1e6:.6g}u{rest}\n")
    return out, n, len(groups)


def merge(src, dst):
    with open(src) as f:
        out, n, m = merge_lines(f.readlines())
    with open(dst, "w") as f:
        f.writelines(out)
    print(f"{src}: {n} MOS fingers -> {m} devices in {dst}")


if __name__ == "__main__":
    try:
        merge(sys.argv[1], sys.argv[2])
    except MergeError as e:
        sys.exit(f"merge_fingers: {e}")
