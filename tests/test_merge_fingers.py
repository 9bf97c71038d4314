"""The extraction's finger join (layout/merge_fingers.py, R27): a joined device keeps every instance
key of its fingers (pre_layout=0 above all), and fingers whose other keys differ are refused."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from merge_fingers import MergeError, merge_lines  # noqa: E402

FINGER = "X{i} vin gs vsw vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u{extra}\n"


def fingers(extras):
    return [FINGER.format(i=i, extra=e) for i, e in enumerate(extras)]


def test_joined_device_keeps_every_key():
    lines = ["* cell\n", ".subckt c vin vsw gs vss\n"] + fingers([" pre_layout=0 mult=1"] * 3) + [".ends\n"]
    out, n, m = merge_lines(lines)
    assert (n, m) == (3, 1)
    dev = [ln for ln in out if ln.startswith("XM")]
    assert len(dev) == 1
    kv = dict(x.split("=") for x in dev[0].split()[6:])
    assert kv["pre_layout"] == "0" and kv["mult"] == "1"
    assert kv["w"] == "3u" and kv["ng"] == "3" and kv["l"] == "0.45u"
    assert kv["ad"] == "0.57p" and kv["ps"] == "4.14u"
    assert out[0] == "* cell\n" and out[-1] == ".ends\n"


def test_fingers_with_different_keys_are_refused():
    lines = fingers([" pre_layout=0", " pre_layout=1"])
    with pytest.raises(MergeError, match="pre_layout"):
        merge_lines(lines)
    with pytest.raises(MergeError):
        merge_lines(fingers([" pre_layout=0", ""]))


def test_extracted_core_keeps_pre_layout(tmp_path):
    """Every device of the drawn core's joined netlists carries pre_layout=0, where they are built."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    merged = os.path.join(root, "build", "extracted", "merged")
    cells = ("boot_switch", "boot_bias", "boot_opamp")
    missing = [c for c in cells if not os.path.exists(os.path.join(merged, c + ".spice"))]
    if missing:
        pytest.fail(f"no joined netlist for {missing}: run make extracted first")
    for c in cells:
        devs = [ln for ln in open(os.path.join(merged, c + ".spice")) if ln.startswith("XM")]
        assert devs and all("pre_layout=0" in ln.split() for ln in devs), c
