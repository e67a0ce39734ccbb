"""Merging parallel devices of an extracted netlist."""
import pytest

import merge_parallel
from merge_parallel import NetlistError

NETLIST = """* qcore, extracted
.subckt qcore a b g vss
X0 a g vss vss sg13_lv_nmos w=0.5u l=0.13u
X1 a g vss vss sg13_lv_nmos w=0.5u l=0.13u
X2 a g vss vss sg13_lv_nmos w=1u l=0.13u
X3 b g vss vss sg13_lv_nmos w=0.5u l=0.13u
X4 a b cap_cmim l=1.3u w=1.3u
X5 a b cap_cmim l=1.3u w=1.3u
X6 a b cap_cmim l=1.3u w=1.3u
Xcore_q1 a b g vss npn13g2 nx=4
Xcpl_q1 a b g vss npn13g2 nx=4
Cw0 a b 1f
Cw1 b a 2e-15
Cw2 a g 3f
.ends qcore""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_devices_take_m():
    merged = devices(merge_parallel.merge(NETLIST))
    assert merged["X0"].endswith(" m=2")
    assert merged["X4"].endswith(" m=3")
    assert "X1" not in merged and "X5" not in merged and "X6" not in merged


def test_other_sizes_and_nets_stay_apart():
    merged = devices(merge_parallel.merge(NETLIST))
    assert "m=" not in merged["X2"]
    assert "m=" not in merged["X3"]


def test_parallel_wiring_capacitors_add_in_either_order():
    caps = [line for line in merge_parallel.merge(NETLIST) if line.startswith("C")]
    assert caps == ["Cw0 a b 3e-15", "Cw2 a g 3e-15"]


def test_fixed_heating_by_name():
    merged = devices(merge_parallel.merge(NETLIST, [("xcore", 3.0), ("xcpl", 2.0)]))
    assert merged["Xcore_q1"].endswith("selft=0 dtemp=3.0")
    assert merged["Xcpl_q1"].endswith("selft=0 dtemp=2.0")


def test_mos_drawn_either_way_round_merges_with_mean_junctions():
    lines = NETLIST[:2] + [
        "X7 a g b vss sg13_lv_nmos w=2u l=0.3u as=1p ad=2p ps=4u pd=6u",
        "X8 b g a vss sg13_lv_nmos w=2u l=0.3u as=4p ad=3p ps=10u pd=8u",
    ] + NETLIST[2:]
    merged = devices(merge_parallel.merge(lines))
    assert "X8" not in merged
    # net a carries 2p + 4p of junction area, net b 1p + 3p
    assert merged["X7"] == "X7 a g b vss sg13_lv_nmos w=2u l=0.3u as=2e-12 ad=3e-12 ps=6e-06 pd=8e-06 m=2"


def test_other_gates_do_not_merge_when_swapped():
    lines = NETLIST[:2] + [
        "X7 a g b vss sg13_lv_nmos w=2u l=0.3u as=1p ad=1p ps=4u pd=4u",
        "X8 b a g vss sg13_lv_nmos w=2u l=0.3u as=1p ad=1p ps=4u pd=4u",
    ] + NETLIST[2:]
    merged = devices(merge_parallel.merge(lines))
    assert "m=" not in merged["X7"] and "m=" not in merged["X8"]


@pytest.mark.parametrize("line, message", [
    ("X9 a g vss vss sg13_lv_nmos w=1u as=1p ad=1p", "missing"),
    ("X9 a g vss vss sg13_lv_nmos w=1u as=1p ad=1p ps=2u pd=lots", "unreadable junction"),
    ("X9 a b g vss nokit_device w=1u", "unknown device"),
    ("X9 a b vss sg13_lv_nmos w=1u", "terminals"),
    ("X9 a g vss vss sg13_lv_nmos w=1u m=2", "already carries m"),
    ("Cw9 a b", "unreadable capacitor"),
    ("Cw9 a b lots", "unreadable capacitance"),
])
def test_garbled_lines_fail(line, message):
    with pytest.raises(NetlistError, match=message):
        merge_parallel.merge(NETLIST[:2] + [line] + NETLIST[2:])
