"""The scan cell's test_cell (knetra/kit/cells.py scan_mux, knetra/liberty/model.py test_cell_of): the mux
found from next_state, the group written and read back, and one that differs from the function failing."""
from pathlib import Path

import pytest

from knetra.kit.cells import cell_function, scan_mux
from knetra.liberty import reader, writer
from knetra.liberty.model import test_cell_of as make_test_cell
from knetra.liberty.reader import LibertyError

CELL = "sg13g2_sdfbbp_1"


def test_the_scan_mux_is_found_from_next_state_and_nothing_else_is_one():
    mux = scan_mux("(SCE*SCD)+(!SCE*D)")
    assert (mux.enable, mux.scan_in, mux.data) == ("SCE", "SCD", "D")
    assert scan_mux("(!SCE*D)+(SCE*SCD)") == mux  # the terms in the other order
    assert scan_mux("D") is None
    assert scan_mux("(A*B)+C") is None  # A = 1 gives B + C, no single pin
    assert scan_mux("(S*A)+(!S*A)") is None  # both sides the same pin


def test_the_test_cell_holds_the_non_scan_function_and_the_signal_types():
    test = make_test_cell(cell_function(CELL))
    assert test.ff.next_state == "D" and (test.ff.clear, test.ff.preset) == ("!RESET_B", "!SET_B")
    types = {pin.name: pin.signal_type for pin in test.pins}
    assert types == {"CLK": None, "D": None, "RESET_B": None, "SCD": "test_scan_in", "SCE": "test_scan_enable",
                     "SET_B": None, "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"}
    assert make_test_cell(cell_function("sg13g2_dfrbp_1")) is None


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_the_committed_scan_cell_carries_its_test_cell(corner):
    cell = reader.read(Path(f"lib/{corner}/{CELL}.lib")).cells[0]
    assert cell.test_cell == make_test_cell(cell_function(CELL))


def test_a_test_cell_that_is_not_the_functions_fails(tmp_path):
    text = Path(f"lib/typ_1p20V_25C/{CELL}.lib").read_text()
    path = tmp_path / "swapped.lib"
    path.write_text(text.replace("signal_type : test_scan_in;", "signal_type : test_scan_enable;", 1))
    with pytest.raises(LibertyError, match="test_cell is not the one of its function"):
        reader.read(path)
    path.write_text(text.replace('next_state : "D";', 'next_state : "SCD";', 1))
    with pytest.raises(LibertyError, match="test_cell"):
        reader.read(path)
    assert writer.text(reader.read(Path(f"lib/typ_1p20V_25C/{CELL}.lib"))) == text
