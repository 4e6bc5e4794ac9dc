# =============================================================================
# test_merge_parallel.py        parallel fingers and shorted dummies
# =============================================================================

import pytest

import merge_parallel

HEAD = ".subckt cell a b c vdd vss\n"
TAIL = ".ends cell\n"
FINGER = "sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_with_source_and_drain_swapped_become_one_device():
    text = merge_parallel.merge(HEAD + f"X1 a b c vss {FINGER}\nX2 c b a vss {FINGER}\nX3 a b c vss {FINGER}\n" + TAIL)
    [device] = devices(text)
    values = parameters(device)
    assert float(values["nf"]) == 3
    assert float(values["w"]) == pytest.approx(6)
    assert float(values["ad"]) == pytest.approx(1.74)
    assert float(values["l"]) == pytest.approx(0.5)


def test_other_gate_or_finger_width_stays_apart():
    other_gate = f"X1 a b c vss {FINGER}\nX2 a vdd c vss {FINGER}\n"
    other_width = f"X1 a b c vss {FINGER}\nX2 a b c vss {FINGER.replace('w=2', 'w=1')}\n"
    assert len(devices(merge_parallel.merge(HEAD + other_gate + TAIL))) == 2
    assert len(devices(merge_parallel.merge(HEAD + other_width + TAIL))) == 2


def test_shorted_dummy_capacitor_goes_and_the_rest_stays():
    body = ("X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
            "X2 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
            "Cw0 a vss 1.5e-15\n")
    text = merge_parallel.merge(HEAD + body + TAIL)
    assert devices(text) == ["X2 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03"]
    assert "Cw0 a vss 1.5e-15" in text


def test_shorted_dummy_mosfet_goes():
    text = merge_parallel.merge(HEAD + f"X1 a b c vss {FINGER}\nX2 vss vss vss vss {FINGER}\n" + TAIL)
    assert [line.split()[0] for line in devices(text)] == ["X1"]


def test_continuation_lines_are_joined():
    text = merge_parallel.merge(HEAD + "X1 a b c vss sky130_fd_pr__nfet_01v8\n+ w=2 l=0.5\n" + TAIL)
    assert float(parameters(devices(text)[0])["w"]) == pytest.approx(2)


@pytest.mark.parametrize("body", [
    "X1 a b sky130_fd_pr__nfet_01v8 w=2 l=0.5\n",
    "X1 a b c vss sky130_fd_pr__nfet_01v8 w=two l=0.5\n",
    "X1 a b c vss sky130_fd_pr__nfet_01v8 l=0.5\n",
])
def test_garbled_device_fails(body):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(HEAD + body + TAIL)


def test_missing_subckt_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(f"X1 a b c vss {FINGER}\n" + TAIL)
