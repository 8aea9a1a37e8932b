"""Bench helpers: code pins, deck transforms and the started check."""

import pytest

from benches import deck
from benches.loop import broken_assembly, probes, small_signal
from benches.trimfar import offset_assembly


def levels(code):
    lines = deck.code_sources(code, 1.8).splitlines()
    return {line.split()[0]: line.split()[3] for line in lines if line.startswith("VT")}


def test_code_pins_follow_the_binary_code():
    print("checking code pins for 16, 5 and 31")
    assert levels(16) == {"VT4": "1.8", "VT3": "0", "VT2": "0", "VT1": "0", "VT0": "0"}
    assert levels(5) == {"VT4": "0", "VT3": "0", "VT2": "1.8", "VT1": "0", "VT0": "1.8"}
    assert set(levels(31).values()) == {"1.8"}


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(deck.BenchError):
        deck.code_sources(code, 1.8)


def test_started_needs_vref_and_va_in_range():
    print("checking the started state")
    assert deck.started(1.2, 0.72)
    assert not deck.started(0.01, 0.72)
    assert not deck.started(1.35, 0.72)
    assert not deck.started(1.2, 0.3)
    assert deck.started(1.09, 0.57)
    assert not deck.started(0.75, 0.6)


def test_nodesets_keep_only_the_macro(tmp_path, monkeypatch):
    print("converting a wrnodev file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 1.8", ".ic v(t4_drive) = 1.8", ".ic v(vref) = 1.2"]
    lines += [f".ic v(xdut.n{index}) = 0.{index}" for index in range(12)]
    (tmp_path / "settle.ic").write_text("\n".join(lines) + "\n")
    text = deck.nodesets("settle")
    assert ".nodeset v(vref)=1.2" in text
    assert ".nodeset v(xdut.n3)=0.3" in text
    assert "vdd" not in text and "drive" not in text


def test_nodesets_fail_on_a_short_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "settle.ic").write_text(".ic v(vref) = 1.2\n")
    with pytest.raises(deck.BenchError):
        deck.nodesets("settle")


def test_point_checks_the_frequency():
    print("checking a printed frequency point")
    assert deck.point({"f_point": [1e4], "gain_point": [0.01]}, "gain", 1e4) == 0.01
    with pytest.raises(deck.BenchError):
        deck.point({"f_point": [1e3], "gain_point": [0.01]}, "gain", 1e4)
    with pytest.raises(deck.BenchError):
        deck.point({"f_point": [1e4]}, "gain", 1e4)


def test_loop_break_moves_only_the_core():
    print("breaking the assembly at VREF")
    text = broken_assembly()
    assert "xcore VREF_CORE VA STOP SBOT VSS core" in text
    assert "xamp VDDI VSS NBIAS TAP VA START LIFTB WAKE VREF erramp" in text
    assert ".subckt matrim VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VREF_CORE" in text


def test_offset_source_sits_at_the_amplifier_input():
    print("adding a forced offset")
    text = offset_assembly(3.5)
    assert "xamp VDDI VSS NBIAS TAP VA_OFFSET START LIFTB WAKE VREF erramp" in text
    assert "VOFFSET VA_OFFSET VA 3.5m" in text
    assert "xcore VREF VA STOP SBOT VSS core" in text


def test_transforms_fail_on_a_garbled_assembly(monkeypatch, tmp_path):
    garbled = tmp_path / "matrim.spice"
    garbled.write_text("* nothing here\n")
    monkeypatch.setattr(deck, "ASSEMBLY", garbled)
    with pytest.raises(deck.BenchError):
        broken_assembly()
    with pytest.raises(deck.BenchError):
        offset_assembly(3.5)


def loop_values(**changes):
    """Values as the loop run prints them, at about the tt operating point."""
    values = {"gm6": [258.7e-6], "gz": [17.78e-6], "cc": [0.981e-12], "start_margin": [41.6],
              "y1_re": [4.2e-7], "y1_im": [7.708e-7], "y2_re": [2.1e-5], "y2_im": [7.037e-6]}
    values.update(changes)
    return values


def test_loop_small_signal_known_values():
    print("reading one loop run's small-signal values")
    found = small_signal("code16", loop_values())
    assert found["rz_gm6"] == pytest.approx(258.7 / 17.78, rel=1e-9)
    assert found["start_margin_mv"] == 41.6
    # C1 about 0.247 pF and C2 about 10.22 pF put the zero near the pole
    assert found["zero_pole"] == pytest.approx(0.98, abs=0.02)


@pytest.mark.parametrize("missing", ["gm6", "gz", "cc", "start_margin", "y1_im", "y2_re"])
def test_loop_small_signal_fails_on_a_missing_value(missing):
    values = loop_values()
    del values[missing]
    with pytest.raises(deck.BenchError):
        small_signal("code16", values)


def test_loop_small_signal_fails_with_mz_off():
    with pytest.raises(deck.BenchError):
        small_signal("code16", loop_values(gz=[0.0]))


EXTRACTED = """* erramp, extracted by Magic
.subckt erramp VDDI VSS NBIAS INM INP START LIFTB WAKE VREF
X4 cz vgz out1 out1 sky130_fd_pr__nfet_01v8_lvt ad=6.38 pd=44.58 as=6.38 ps=44.58 w=22 l=1
X5 VREF out1 VDDI VDDI sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X7 VDDI out1 VREF VDDI sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X8 x x VDDI VDDI sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X19 cz VREF sky130_fd_pr__cap_mim_m3_1 l=31 w=31
C0 VREF VSS 1.2f
.ends erramp
.subckt core VREF VA
X1 VREF VA VDDI VDDI sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends core
"""

SCHEMATIC = """.subckt erramp VDDI VSS NBIAS INM INP START LIFTB WAKE VREF
XM6 VREF OUT1 VDDI VDDI sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XCC CZ VREF sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XMZ CZ VGZ OUT1 OUT1 sky130_fd_pr__nfet_01v8_lvt L=1 W=22 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
.ends
"""


def test_probes_sum_the_fingers_of_an_extraction():
    print("finding M6, MZ and Cc in an extracted amplifier")
    lines = probes(EXTRACTED).splitlines()
    assert "let gm6 = gm6 + @m.xdut.xamp.x5.msky130_fd_pr__pfet_01v8[gm]" in lines
    assert "let gm6 = gm6 + @m.xdut.xamp.x7.msky130_fd_pr__pfet_01v8[gm]" in lines
    assert "let gz = gz + @m.xdut.xamp.x4.msky130_fd_pr__nfet_01v8_lvt[gds]" in lines
    assert "let cc = cc + @c.xdut.xamp.x19.c1[capacitance]" in lines
    assert not any(".x8." in line or ".x1." in line for line in lines)


def test_probes_read_the_schematic_names():
    print("finding M6, MZ and Cc in the schematic netlist")
    lines = probes(SCHEMATIC).splitlines()
    assert lines == ["let gm6 = 0", "let gm6 = gm6 + @m.xdut.xamp.xm6.msky130_fd_pr__pfet_01v8[gm]",
                     "let gz = 0", "let gz = gz + @m.xdut.xamp.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]",
                     "let cc = 0", "let cc = cc + @c.xdut.xamp.xcc.c1[capacitance]"]


def test_probes_fail_without_the_nulling_device():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X4 "))
    with pytest.raises(deck.BenchError):
        probes(text)

