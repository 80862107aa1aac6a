import pya

sizes = {
    "rppd_load": ("rppd", {"w": "12u", "l": "11.76u", "b": "0"}),  # RLP and RLN
    "rppd_tail": ("rppd", {"w": "16u", "l": "6.5u", "b": "0"}),  # RTM and RTI
    "rppd_shared": ("rppd", {"w": "16u", "l": "4.35u", "b": "0"}),  # RT
    "cmim_load": ("cmim", {"w": "10.6u", "l": "10.6u"}),  # CL
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
for name, (device, values) in sizes.items():
    declaration = library.layout().pcell_declaration(device)
    defaults = {one.name: one.default for one in declaration.get_parameters()}
    variant = layout.create_cell(device, "SG13_dev", defaults | values)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

for cell in [cell for cell in layout.each_cell() if cell.name not in sizes]:
    cell.delete()
# out is given on the command line (klayout -rd out=PATH)
layout.write(out)
