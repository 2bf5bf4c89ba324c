import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

CASE = (ROOT / "tests" / "cases" / "merge" / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


# PARALLEL FINGERS
def test_three_fingers_become_three_copies_of_one():
    merged = devices(merge_fingers.merge(CASE))
    tail = parameters(merged["X0"])
    assert merged["X0"][1:6] == ["S", "G", "D", "B", "sg13_lv_nmos"]
    assert (tail["ng"], tail["m"]) == ("1", "3")
    assert float(tail["w"]) == pytest.approx(4e-6)
    assert tail["l"] == "1u"
    assert "X1" not in merged and "X2" not in merged


def test_each_copy_carries_the_mean_junctions():
    # X0 has its drain on S; X1 is turned round, so its source area counts on the S side
    tail = parameters(devices(merge_fingers.merge(CASE))["X0"])
    assert float(tail["ad"]) == pytest.approx((1.36 + 0.76 + 0.76) * 1e-12 / 3)
    assert float(tail["as"]) == pytest.approx((0.76 + 0.5 + 1.36) * 1e-12 / 3)
    assert float(tail["pd"]) == pytest.approx((8.68 + 4.38 + 4.38) * 1e-6 / 3)
    assert float(tail["ps"]) == pytest.approx((4.38 + 3.2 + 8.68) * 1e-6 / 3)


def test_copies_keep_the_drawn_totals():
    tail = parameters(devices(merge_fingers.merge(CASE))["X0"])
    copies = int(tail["m"])
    assert copies * float(tail["w"]) == pytest.approx(12e-6)
    assert copies * float(tail["ad"]) + copies * float(tail["as"]) == pytest.approx((2.88 + 2.62) * 1e-12)


def test_other_gate_or_width_stays_apart():
    merged = devices(merge_fingers.merge(CASE))
    assert parameters(merged["X3"])["ng"] == "1"
    assert float(parameters(merged["X4"])["w"]) == pytest.approx(5e-6)


def test_counted_fingers_add_up():
    text = CASE.replace("w=4u l=1u pre_layout=0\nX1", "w=8u l=1u ng=2 pre_layout=0\nX1", 1)
    tail = parameters(devices(merge_fingers.merge(text))["X0"])
    assert (tail["ng"], tail["m"]) == ("1", "4")
    assert float(tail["w"]) == pytest.approx(4e-6)


def test_multiplied_fingers_add_up():
    text = CASE.replace("w=4u l=1u pre_layout=0\nX1", "w=4u l=1u m=2 pre_layout=0\nX1", 1)
    tail = parameters(devices(merge_fingers.merge(text))["X0"])
    assert tail["m"] == "4"
    assert "m=2" not in " ".join(devices(merge_fingers.merge(text))["X0"])


def test_other_lines_are_kept_and_devices_stay_inside():
    lines = merge_fingers.merge(CASE).splitlines()
    assert "X5 D G S B rppd l=20u w=1u b=0" in lines
    assert "Cw0 D S 1.5e-16" in lines
    assert lines[-1] == ".ends tail"
    assert lines.index(".subckt tail D G S B") < min(index for index, line in enumerate(lines) if line.startswith("X0"))


# BROKEN INPUT
def test_missing_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.replace(" w=4u l=1u pre_layout=0\nX1", " l=1u pre_layout=0\nX1", 1))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.replace("ad=1.36p", "ad=1.36q", 1))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge("\n".join(line for line in CASE.splitlines() if not line.startswith(".")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert stop.value.code != 0
