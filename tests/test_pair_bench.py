# =============================================================================
# test_pair_bench.py        input pair and reference diode found by net
# =============================================================================

import os

import pytest

import pair_bench

ROOT = os.path.join(os.path.dirname(__file__), "..")

PMOS = "sky130_fd_pr__pfet_01v8_lvt w=9 l=1.2"
FLAT = (".subckt integrator1 vgp vgn outp outn ibias vdd\n"
        f"X6 s1n vgn tail tail {PMOS}\n"
        f"X36 tail vgn s1n tail {PMOS}\n"
        f"X12 s1p vgp tail tail {PMOS}\n"
        "X5 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8 w=2 l=2\n"
        "X7 vdd ibias tail vdd sky130_fd_pr__pfet_01v8 w=64 l=2\n"
        "X8 outp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03\n"
        ".ends integrator1\n")


def test_schematic_ota_gives_equal_sides_and_a_diode():
    with open(os.path.join(ROOT, "cells", "ota.spice")) as handle:
        text = handle.read()
    sides = pair_bench.find_pair(text, "ota", ("inp", "inn"))
    assert len(sides["inp"]) == len(sides["inn"]) > 0
    assert pair_bench.find_diode(text, "ota", "ibias")


def test_flat_fingers_either_way_round_and_a_diode_written_as_source():
    sides = pair_bench.find_pair(FLAT, "integrator1", ("vgp", "vgn"))
    assert [device for device, _ in sides["vgn"]] == ["x6", "x36"]
    assert [device for device, _ in sides["vgp"]] == ["x12"]
    assert pair_bench.find_diode(FLAT, "integrator1", "ibias") == [("x5", "sky130_fd_pr__pfet_01v8")]


def test_each_finger_current_is_taken_without_its_sign():
    sides = pair_bench.find_pair(FLAT, "integrator1", ("vgp", "vgn"))
    diode = pair_bench.find_diode(FLAT, "integrator1", "ibias")
    text = pair_bench.pair_include(sides, diode, "xint1", ("vgp", "vgn"))
    assert ('set pair_n = "abs(@m.xint1.x6.msky130_fd_pr__pfet_01v8_lvt[id]) + '
            'abs(@m.xint1.x36.msky130_fd_pr__pfet_01v8_lvt[id])"') in text
    assert ".save @m.xint1.x12.msky130_fd_pr__pfet_01v8_lvt[id]" in text


def test_missing_gate_or_unshared_source_is_refused():
    with pytest.raises(pair_bench.BenchError):
        pair_bench.find_pair(FLAT, "integrator1", ("vgp", "x2p"))
    apart = FLAT.replace("X12 s1p vgp tail tail", "X12 s1p vgp other tail")
    with pytest.raises(pair_bench.BenchError):
        pair_bench.find_pair(apart, "integrator1", ("vgp", "vgn"))
    with pytest.raises(pair_bench.BenchError):
        pair_bench.find_diode(FLAT, "integrator1", "vcm")


def test_told_parameter_replaces_the_decks_own(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IB1_SCALE", "0.5")
    body = ".param ib1_scale = 1\n.param fs = 4.096e6\n"
    assert pair_bench.PARAMETER.sub(pair_bench.told, body) == ".param ib1_scale = 0.5\n.param fs = 4.096e6\n"
