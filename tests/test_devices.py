"""The simulated core's devices against its schematic"""

from pathlib import Path

import pytest

from zanchop import devices

from case_files import text

# a core's schematic in little (a pmos cascode, the pair, an inverter of the kit), the kit's
# inverter, and the same core as Magic extracts it: numbered, the pair finger by finger, a dummy
SCHEMATIC = text("netlists/core.sp")
INVERTER = text("netlists/inverter.sp")
EXTRACTED = text("netlists/core_extracted.sp")

ROOT = Path(__file__).resolve().parents[1]


def test_numbers():
    assert devices.number("7.5u") == pytest.approx(7.5e-6)
    assert devices.number("740.00n") == pytest.approx(7.4e-7)
    assert devices.number("2.516e-13") == pytest.approx(2.516e-13)
    assert devices.number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        devices.number("w")


def test_schematic_maps_onto_itself():
    core = devices.CellMap(INVERTER + SCHEMATIC, SCHEMATIC)
    assert core.schematic_names("xpin1.nsg13_lv_pmos") == ("xpin1",)
    assert core.schematic_names("xorinv.xn0.nsg13_lv_nmos") == ("xorinv.xn0",)
    assert [device.path for device in core.simulated("xpin2")] == ["xpin2"]
    assert core.dummies == []


def test_extracted_maps_onto_the_schematic():
    core = devices.CellMap(INVERTER + EXTRACTED, SCHEMATIC)
    assert core.schematic_names("x0.nsg13_lv_pmos") == ("xpcasp",)
    assert core.schematic_names("x11.nsg13_lv_pmos") == ("xorinv.xp0",)
    assert [device.path for device in core.simulated("xpin1")] == ["x1", "x2", "x3", "x4"]
    assert [device.path for device in core.simulated("xpin2")] == ["x5", "x6", "x7", "x8"]
    assert core.dummies == ["x9"] and core.schematic_names("x9.nsg13_lv_pmos") == ()
    with pytest.raises(ValueError, match="no device"):
        core.device("x99.nsg13_lv_pmos")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X8 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u\n", ""), "fingers"),
    (lambda text: text.replace("X8 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u\n",
                               "X8 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u\nX12 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u\n"),
     "fingers"),
    (lambda text: text.replace("X8 fn vgn tail", "X8 fn vgp tail"), "matches no device"),
    (lambda text: text.replace("X0 yp pcas outp vdd sg13_lv_pmos", "X0 yp pcas outp vdd sg13_lv_nmos"), "matches no device"),
    (lambda text: text.replace("X10 orstb orst vss vss sg13_lv_nmos w=0.74u", "X10 orstb orst vss vss sg13_lv_nmos w=0.5u"),
     "matches no device"),
    (lambda text: text.replace("Cw1 vgp fn 1e-16", "Rw1 vgp fn 10"), "only capacitors"),
    (lambda text: text.replace(".subckt core outp fp", ".subckt core fp outp"), "ports"),
])
def test_an_extraction_unlike_the_schematic_fails(change, message):
    with pytest.raises(ValueError, match=message):
        devices.CellMap(INVERTER + change(EXTRACTED), SCHEMATIC)


def test_the_project_core_maps_onto_itself():
    text = (ROOT / "cells/core.sp").read_text()
    core = devices.CellMap(INVERTER + text, text)
    assert len(core.simulated("xnsp1")) == 9 and len(core.simulated("xpin1")) == 1
    assert all(len(core.simulated(name)) == 1 for name in ("xncasp", "xpcasn", "xcsp", "xorinv.xn0"))
