"""Device library: the kit's KLayout PCells, each flattened into a plain cell.

Run with the KLayout Python ($PYTHON_EXE) as pcells.py OUT.gds, with a JSON list of
[name, pcell, {parameter: value}] on stdin. draw_core.py calls it.
"""

import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = pya.Layout()
layout.dbu = 0.001
for name, pcell, parameters in json.load(sys.stdin):
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"pcells.py: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(-1, True)
    layout.delete_cell(variant.cell_index())

layout.write(sys.argv[1])
