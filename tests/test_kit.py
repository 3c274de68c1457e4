"""The kit's netlists: its root and the standard cells a deck lacks"""

from pathlib import Path

import pytest

from case_files import text
from zanchop.kit import kit_cells_used, kit_root, missing_kit_cells, subcircuits

BENCH = text("calcheck/channel_bench.sp")


def test_kit_cells():
    assert kit_root(text("kit/header.spice")) == Path("/opt/pdk/ihp-sg13g2")
    with pytest.raises(ValueError):
        kit_root(text("kit/header_without_library.spice"))
    library = text("kit/stdcells.spice")
    assert set(subcircuits(library)) == {"sg13g2_buf_1", "sg13g2_inv_1"}
    netlist = text("kit/netlist.spice")
    assert kit_cells_used(BENCH, "* sg13g2_buf_4 in a comment\nxb y a vdd vss SG13G2_INV_1\n") == \
        {"sg13g2_buf_1", "sg13g2_inv_1"}
    missing = missing_kit_cells(library, netlist, BENCH, "xb y a vdd vss sg13g2_inv_1\n")
    assert missing.startswith(".subckt sg13g2_buf_1") and "sg13g2_inv_1" not in missing
    with pytest.raises(ValueError):
        missing_kit_cells(library, netlist, "xb y a vdd vss sg13g2_buf_16\n")
