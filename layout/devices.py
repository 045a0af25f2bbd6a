import json
import os
import sys

import klayout.db as db

# the kit's PCell library imports pya, which the standalone module provides as klayout.db
sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request, target):
    layout = db.Layout()
    layout.dbu = 0.001
    kept = []
    for name, pcell, parameters in json.loads(open(request).read()):
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        kept.append(cell.cell_index())
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    for index in kept:
        options.add_this_cell(index)
    layout.write(target, options)


if __name__ == "__main__":
    main(*sys.argv[1:])
