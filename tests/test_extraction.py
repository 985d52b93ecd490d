# Finger merge tests
import pytest

from txpll import extraction

FINGERS = """* three fingers, two flipped, and a narrower device on the same nets
.subckt ring a b vdd
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=0.35
X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=6 as=1 ps=4 w=10 l=0.35
X2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=2 ps=6
+ w=10 l=0.35
X3 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.35
X4 a b sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
C0 a b 1.5f
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[5:] if "=" in word))
    return found


def test_parallel_fingers_join_and_keep_each_nets_junctions():
    print("extraction: three fingers join, each net keeps its junction total")
    merged = devices(extraction.merge_fingers(FINGERS))
    nets, parameters = merged["X0"]
    assert nets == ["a", "g", "vdd", "vdd"]
    assert parameters["m"] == "3" and parameters["mult"] == "3"
    assert float(parameters["ad"]) * 3 == pytest.approx(1 + 1 + 3)
    assert float(parameters["pd"]) * 3 == pytest.approx(4 + 4 + 8)
    assert float(parameters["as"]) * 3 == pytest.approx(2 + 2 + 2)
    assert float(parameters["ps"]) * 3 == pytest.approx(6 + 6 + 6)
    assert "X1" not in merged and "X2" not in merged


def test_unequal_widths_and_other_devices_stay_apart():
    merged = extraction.merge_fingers(FINGERS)
    found = devices(merged)
    assert "m" not in found["X3"][1] and "mult" not in found["X3"][1] and found["X3"][1]["w"] == "5"
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2" in merged
    assert "C0 a b 1.5f" in merged


def test_scale_suffixes_are_read():
    print("extraction: junction perimeters written with k and m suffixes join to their totals")
    text = (".subckt pump a\n"
            "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=1.5k as=1 ps=500m w=4 l=8\n"
            "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=4 pd=500 as=3 ps=1500m w=4 l=8\n.ends\n")
    parameters = devices(extraction.merge_fingers(text))["X0"][1]
    assert float(parameters["pd"]) == pytest.approx(1000)
    assert float(parameters["ps"]) == pytest.approx(1.0)
    assert float(parameters["ad"]) == pytest.approx(3)
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_fingers(text.replace("1.5k", "1.5q"))


def test_garbled_or_cut_netlists_fail():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_fingers(".subckt ring a\nX0 a g vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_fingers(".subckt ring a\nX0 a g vdd vdd sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_fingers(".subckt ring a\nX0 a g vdd vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_fingers(".subckt ring a\nX0 a g vdd vdd sky130_fd_pr__nfet_01v8 ad=x w=1 l=0.15\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_fingers(".subckt ring a\nX0 a g vdd vdd sky130_fd_pr__nfet_01v8 mult=2 w=1 l=0.15\n.ends\n")


def test_command_fails_on_a_missing_file(tmp_path):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
