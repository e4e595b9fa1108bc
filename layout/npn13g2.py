# two-emitter npn13G2 from the kit's KLayout PCell, run by make layout
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("npn13g2: library SG13_dev not found, KLAYOUT_PATH must hold the kit's klayout folder")

variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": "2", "le": "0.9u", "we": "0.07u"})
cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
cell.name = "npn13G2_nx2"
layout.write(out)
