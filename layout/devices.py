# ============================================================================
# devices.py   The kit's PCells for ra_core as static cells
# ============================================================================
# Run under $PYTHON_EXE (KLayout's Python):
#   devices.py LIST.json OUT.gds
# LIST.json holds [cell name, PCell name, {parameter: value}] entries.

import json
import os
import shutil
import sys
import tempfile

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path.insert(0, kit)
sys.path.insert(0, kit + "/pycell4klayout-api/source/python")

import pya  # noqa: E402

# The kit's library writes its preprocessed PCell modules to fixed names in the
# temporary directory and deletes them after import, so two builds side by side
# (signoff builds each fault's copy at once) delete each other's files. Each
# run imports it from a directory of its own.
own_tmp = tempfile.mkdtemp(prefix="devices-")
tempfile.tempdir = own_tmp
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
tempfile.tempdir = None
shutil.rmtree(own_tmp, ignore_errors=True)

entries = json.load(open(sys.argv[1]))
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
metal1_pin = layout.layer(8, 2)

# One PCell at a time, each flattened into a cell of its own name
for name, pcell, params in entries:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"devices: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    # A resistor PCell that fails half-way (an even b with ps of 0.4 um or
    # more) leaves a device with one contact, and KLayout goes on; ra_core.py
    # finds a bent resistor's contacts by these two pins.
    if pcell in ("rppd", "rhigh") and cell.shapes(metal1_pin).size() != 2:
        sys.exit(f"devices: the {pcell} PCell drew {name} {params} without its two contacts")

# Drop the PCell variants, keep the named cells
names = {entry[0] for entry in entries}
for index in [c.cell_index() for c in layout.each_cell() if c.name not in names]:
    layout.delete_cell(index)
layout.write(sys.argv[2])
