"""Calibration cross-check logic tests (the simulations themselves run under signoff)"""

from pathlib import Path

import numpy as np
import pytest

from case_files import text
from zanchop.calcheck import (DRAW_PARAMETERS, DRAWN, channel_deck, code_error, codes, decisions, draws, same_draw,
                              simulated_drawn, top_wiring)
from zanchop.trim import WIRING, deck_text

ROOT = Path(__file__).resolve().parents[1]

# a top cell in little, and a channel bench
TOP = text("calcheck/top.sp")
BENCH = text("calcheck/channel_bench.sp")


def test_top_wiring_keeps_order_and_continuations_through_xtrim():
    wiring = top_wiring(TOP)
    body = [line for line in wiring.splitlines() if not line.startswith("*")]
    assert body == ["xbias iref vcm itail pcas ifold vdd 0 bias",
                    "xcvcm vcm 0 cap_cmim w=28.2u l=28.2u",
                    "xcore inp inn outp outn fp fn",
                    "+ itail vcm vdd 0 core",
                    "xtrim fp fn t4 t3 t2 t1 t0 itail vdd 0 trimdac"]


def test_top_wiring_of_the_project_holds_the_trim_benchs_blocks_in_the_top_cells_order():
    wiring = top_wiring((ROOT / "cells/zanchop.sp").read_text())
    names = [line.split()[0] for line in wiring.splitlines() if line[:1] == "x"]
    assert names[0] == "xbias" and names[-1] == "xtrim" and "xcore" in names
    # the trim bench's own lines are there unchanged, and its deck differs only by the wiring
    for line in WIRING.splitlines():
        if not line.startswith("*"):
            assert line in wiring.splitlines()
    assert deck_text("h", "n", wiring).count(".include") == 2


def test_top_wiring_rejects_a_top_cell_without_the_trim_dac():
    with pytest.raises(ValueError):
        top_wiring(TOP.replace("xtrim", "xdac"))
    with pytest.raises(ValueError):
        top_wiring("* no top cell\n")


def test_channel_deck_keeps_the_circuit_and_cuts_the_transient():
    deck = channel_deck(BENCH, "/proj", "/run/header.spice", "/run/cells.spice", "/run/kitcells.spice", stop=3e-3)
    lines = deck.splitlines()
    assert lines[0] == "* a channel bench"
    assert lines[2:5] == [".include /run/header.spice", ".include /run/cells.spice", ".include /run/kitcells.spice"]
    assert ".include /proj/cells/zanchop.sp" in lines and ".include /proj/cells/calfsm.sp" in lines
    assert 'sim_args=["/proj/build/rtl/cal_fsm.vvp"]' in deck
    assert "tran 2u 0.003 0 5u uic" in lines
    assert "write calcheck.raw v(done) v(t4)" in lines
    # the circuit lines are there unchanged
    for line in BENCH.splitlines()[3:7]:
        if "$ROOT" not in line:
            assert line in lines
    printed = [line for line in lines if line.startswith("print ")]
    assert len(printed) == len(DRAWN) * len(DRAW_PARAMETERS)
    assert "print @n.xdut.xcore.xpin1.nsg13_lv_pmos[delvto]" in printed
    assert lines.index(printed[-1]) < lines.index(".endc")


def test_channel_deck_of_the_project_bench():
    deck = channel_deck((ROOT / "benches/channel.sp").read_text(), ROOT, "h", "n")
    assert f'{ROOT}/build/rtl/cal_fsm.vvp' in deck and "$ROOT" not in deck
    assert f".include {ROOT}/benches/clocks/channel.inc" in deck.splitlines()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("tran 2u 29m 0 5u uic\n", ""),
    lambda text: text.replace(".include cells/calfsm.sp\n", ""),
    lambda text: text.replace(".include cells/calfsm.sp", ".include cells/other.sp"),
    lambda text: text.replace("$ROOT/build/rtl/cal_fsm.vvp", "$ROOT/build/other.vvp"),
    lambda text: text.replace(".include cells/calfsm.sp", ".include cells/calfsm.sp\n.include benches/clocks/other.inc"),
])
def test_channel_deck_fails_on_a_bench_of_another_shape(change):
    with pytest.raises(ValueError):
        channel_deck(change(BENCH), "/proj", "h", "n")


def test_draws_and_same_draw():
    lines = []
    for k, device in enumerate(DRAWN):
        lines.append(f"@n.{device}[delvto] = {1e-4 * (k + 1):.10e}")
        lines.append(f"@n.{device}[factuo] = {1 + 1e-3 * k:.10e}")
    trim_draws = draws("No. of Data Rows : 1\n" + "\n".join(lines))
    channel_draws = draws("\n".join(line.replace("@n.", "@n.xdut.") for line in lines))
    assert trim_draws == channel_draws
    assert trim_draws[("xcore.xpin1.nsg13_lv_pmos", "delvto")] == pytest.approx(2e-4)
    assert same_draw(trim_draws, channel_draws) == []

    shifted = dict(channel_draws)
    shifted[("xcore.xpin2.nsg13_lv_pmos", "delvto")] = 1.6e-3
    assert len(same_draw(trim_draws, shifted)) == 1
    partial = {key: value for key, value in channel_draws.items() if key[0] != "xtrim.xsn0.nsg13_lv_pmos"}
    assert len(same_draw(trim_draws, partial)) == 2


def test_code_error():
    assert code_error(10, 10) == 0
    assert code_error(14, 15) == 1
    assert code_error(0, 31) == 31
    for bad in (-1, 32, 1.5):
        with pytest.raises(ValueError):
            code_error(bad, 16)


class Plot(dict):
    def __init__(self, time, **signals):
        super().__init__({f"v({name})": np.asarray(value, dtype=float) for name, value in signals.items()})
        self.scale = np.asarray(time, dtype=float)


def test_codes_read_t4_first():
    plot = Plot([0, 1, 2], t4=[0, 1.2, 1.2], t3=[0, 0, 0], t2=[0, 1.2, 0], t1=[0, 1.2, 1.2], t0=[0, 0, 1.2])
    assert codes(plot, 0.6).tolist() == [0, 16 + 4 + 2, 16 + 2 + 1]


def test_decisions_take_the_code_at_the_strobe_rise_and_cmp_before_its_fall():
    time = np.arange(12.0)
    strobe = [0, 0, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1]
    cmp = [0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1]
    vod = np.linspace(-6, 5, 12)
    code = [16, 16, 16, 16, 8, 8, 8, 8, 8, 12, 12, 12]
    steps = decisions(time, strobe, cmp, vod, np.array(code), 0.5)
    # the third strobe has not fallen when the record ends: no decision
    assert [(step["code"], step["cmp"]) for step in steps] == [(16, 1), (8, 0)]
    assert steps[0]["vod"] == pytest.approx(vod[2]) and steps[1]["time"] == 7.0


def test_drawn_devices_in_the_extracted_core():
    from test_devices import EXTRACTED, INVERTER, SCHEMATIC

    drawn = ["xbias.xnref.nsg13_lv_nmos", "xcore.xpin1.nsg13_lv_pmos", "xcore.xpin2.nsg13_lv_pmos",
             "xcore.xpcasp.nsg13_lv_pmos"]
    assert simulated_drawn(INVERTER + SCHEMATIC, SCHEMATIC, drawn) == drawn
    assert simulated_drawn(INVERTER + EXTRACTED, SCHEMATIC, drawn) == \
        ["xbias.xnref.nsg13_lv_nmos"] + [f"xcore.x{k}.nsg13_lv_pmos" for k in range(9) if k != 0] + \
        ["xcore.x0.nsg13_lv_pmos"]
    with pytest.raises(ValueError):
        simulated_drawn(INVERTER + EXTRACTED, SCHEMATIC, ["xcore.xnsp1.nsg13_lv_nmos"])


def test_drawn_devices_of_the_project_core_on_its_schematic():
    core = (ROOT / "cells/core.sp").read_text()
    inverter = text("netlists/inverter_nmos_only.sp")
    drawn = simulated_drawn(inverter + core, core)
    assert set(DRAWN) <= set(drawn)
    assert "xcore.xnsp9.nsg13_lv_nmos" in drawn and "xcore.xnsg.nsg13_lv_nmos" not in drawn
