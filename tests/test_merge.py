import pytest

from layout.merge import merge, number


FINGERS = [
    ".subckt core a g b",
    "X0 a g a b sg13_lv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=1u l=0.5u rfmode=1",
    "X1 a g a b sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=1u l=0.5u rfmode=1",
    "X2 a g a b sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=1u l=0.5u rfmode=1",
    "X3 a h a b sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=1u l=0.5u rfmode=1",
    "C0 a b 3.5f",
    ".ends",
]


def test_parallel_fingers_become_one_instance():
    out = merge(FINGERS)
    mos = [line for line in out if "nmos" in line]
    assert len(mos) == 2
    first = dict(field.split("=") for field in mos[0].split()[6:])
    assert first["m"] == "3"
    assert number(first["as"]) == pytest.approx(0.2e-12)
    assert number(first["ad"]) == pytest.approx(0.2e-12)
    assert "m=1" in mos[1]


def test_capacitors_and_structure_are_kept():
    out = merge(FINGERS)
    assert out[0] == ".subckt core a g b"
    assert "C0 a b 3.5f" in out
    assert out[-1] == ".ends"


def test_other_size_is_not_merged():
    lines = FINGERS[:3] + [FINGERS[3].replace("w=1u", "w=2u")]
    assert len([line for line in merge(lines) if "nmos" in line]) == 2


def test_multiplied_instance_fails():
    with pytest.raises(ValueError):
        merge(["X0 a g a b sg13_lv_nmos w=1u l=0.5u m=2"])


def test_garbled_area_fails():
    with pytest.raises(ValueError):
        merge(["X0 a g a b sg13_lv_nmos as=abc w=1u l=0.5u"])
