import pytest

from launchmix import merge_fingers

HEAD = "* cell\n.subckt cell a b g s vdd\n"
TAIL = "C0 a s 1.5e-15\n.ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_in_either_orientation_become_one_device():
    text = HEAD + (
        "X0 a g s s sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=0.15\n"
        "X1 s g a s sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=5 ps=10 w=5 l=0.15\n") + TAIL
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (2, 1)
    (device,) = devices(merged)
    assert device[1:5] == ["a", "g", "s", "s"]
    assert "ad=6" in device and "as=5" in device and "pd=14" in device and "ps=14" in device
    assert "w=10" in device and "nf=2" in device
    assert "C0 a s 1.5e-15" in merged


def test_different_gate_or_length_stays_apart():
    text = HEAD + (
        "X0 a g s s sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n"
        "X1 a b s s sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.15\n"
        "X2 a g s s sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.2\n") + TAIL
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (3, 3)


def test_resistors_and_capacitors_pass_unchanged():
    text = HEAD + "X5 a b vdd sky130_fd_pr__res_high_po_0p35 l=50\nX6 a b sky130_fd_pr__cap_mim_m3_2 w=29 l=29\n" + TAIL
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (0, 0)
    assert merged.splitlines() == text.splitlines()


def test_garbled_finger_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + "X0 a g s s sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 w=5 l=0.15\n" + TAIL)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + "X0 a g s s sky130_fd_pr__nfet_01v8_lvt ad=x pd=4 as=1 ps=4 w=5 l=0.15\n" + TAIL)
