# Finger merging of the extracted core

import pytest

from crowbar_pad.merge_fingers import merge

FINGERS = [
    ".subckt cell A K G",
    "X0 A K K K sg13_hv_pmos ad=0.4p pd=2u as=0.8p ps=5u w=2.5u l=1.8u pre_layout=0",
    "X1 K K A K sg13_hv_pmos ad=0.6p pd=3u as=0.2p ps=1u w=2.5u l=1.8u pre_layout=0",
    "X2 A G K K sg13_hv_pmos ad=0.4p pd=2u as=0.8p ps=5u w=2.5u l=1.8u pre_layout=0",
    "C0 A K 1e-15",
    ".ends cell",
]


def device(lines, name):
    tokens = next(line for line in lines if line.startswith(name + " ")).split()
    values = dict(token.split("=") for token in tokens[6:])
    return tokens[1:6], {key: float(value) for key, value in values.items() if key not in ("w", "l")}


def test_fingers_in_both_orientations_merge_with_their_junctions():
    merged = merge(FINGERS)
    print("\n".join(merged))
    nets, values = device(merged, "X0")
    assert nets == ["A", "K", "K", "K", "sg13_hv_pmos"]
    assert values["m"] == 2

    # X1 has its drain on K, so its source junction is A's
    assert values["ad"] == pytest.approx((0.4e-12 + 0.2e-12) / 2)
    assert values["as"] == pytest.approx((0.8e-12 + 0.6e-12) / 2)
    assert values["pd"] == pytest.approx((2e-6 + 1e-6) / 2)
    assert values["ps"] == pytest.approx((5e-6 + 3e-6) / 2)


def test_other_gate_and_other_lines_stay():
    merged = merge(FINGERS)
    nets, values = device(merged, "X2")
    assert nets[1] == "G" and values["m"] == 1
    assert "C0 A K 1e-15" in merged and merged[0] == ".subckt cell A K G"
    assert sum(1 for line in merged if line.startswith("X")) == 2


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge(["X0 A K K K sg13_hv_pmos ad=0.4q w=2.5u l=1.8u"])
    with pytest.raises(ValueError):
        merge(["X0 A K K K sg13_hv_pmos stray w=2.5u"])
