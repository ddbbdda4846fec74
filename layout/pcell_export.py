# Run by KLayout (klayout -zz -r): one kit PCell, written as a static cell to its own GDS.
import json

import pya

request = json.loads(spec)
layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
if variant is None:
    raise RuntimeError(f"SG13_dev has no PCell {request['pcell']}")

static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
static.name = request["name"]

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
