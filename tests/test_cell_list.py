# ----------------------------------------------------------------------------
# test_cell_list.py  kit cells of the logic are simulated extracted
# ----------------------------------------------------------------------------

import re
import tomllib

from conftest import ROOT


def test_every_logic_cell_is_extracted():
    netlist = (ROOT / "build/control/pump_control.spice").read_text()
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", netlist))
    assert used, "the generated netlist holds no kit cell"
    config = tomllib.loads((ROOT / "benches/pump_cells.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", [])
                 if cell.get("parasitics") == "c"}
    assert sorted(used - extracted) == []
