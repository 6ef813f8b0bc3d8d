# Kit PCells used by the core, one cell each, for layout/core.tcl to read
# Run: klayout -zz -r layout/devices.py -rd output=build/core_devices.gds
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("core_devices")

# npn13G2 above Nx=1 is not in sg13g2_pr.gds, so every device comes from SG13_dev
devices = [
    ("npn13G2_nx4", "npn13G2", {"Nx": 4}),
    ("npn13G2_nx10", "npn13G2", {"Nx": 10}),
    ("rsil_unit", "rsil", {"w": "8u", "l": "27.3u"}),
    ("rppd_emitter", "rppd", {"w": "4u", "l": "5u"}),
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
]

for index, (name, pcell, parameters) in enumerate(devices):
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} not found in SG13_dev")
    cell = layout.cell(layout.add_cell(name))
    cell.copy_tree(variant)
    cell.flatten(True)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(index * 40.0, 0)))

for cell in list(layout.each_cell()):
    if cell.name not in [name for name, _, _ in devices] + ["core_devices"]:
        layout.delete_cell(cell.cell_index())

layout.write(output)
