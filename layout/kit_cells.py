# Kit device cells for floe_core
import json
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

# give the kit's library a temporary folder of its own
# It preprocesses its modules into fixed file names in the temporary folder and deletes them, so two
# drawings at once (the planted faults' builds) race on the same files.
tempfile.tempdir = tempfile.mkdtemp(prefix="kit_cells_")

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

requests_path, gds_path = sys.argv[1], sys.argv[2]
requests = json.load(open(requests_path))
library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.technology_name = "sg13g2"

# draw one static cell per distinct device
for name, request in requests.items():
    declaration = library.layout().pcell_declaration(request["pcell"])
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values.update(request["values"])
    proxy = layout.create_cell(request["pcell"], "SG13_dev", values)
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    static.name = name
    layout.delete_cell(proxy.cell_index())
    print(f"kit cell {name}: {request['pcell']} {request['values']}", flush=True)

layout.write(gds_path)
