# Kit PCells used by the retiming slice, one cell each, for layout/slice.tcl to read
# Run: klayout -zz -r layout/slice_devices.py -rd output=build/slice_devices.gds
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("slice_devices")

# hv NMOS drawn as one multi-finger device in place of the schematic's m copies
devices = [
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ("npn13G2_nx2", "npn13G2", {"Nx": 2}),
    ("nmoshv_m5", "nmosHV", {"w": "50u", "l": "1u", "ng": 5}),
    ("nmoshv_m6", "nmosHV", {"w": "60u", "l": "1u", "ng": 6}),
    ("nmoshv_m10", "nmosHV", {"w": "100u", "l": "1u", "ng": 10}),
    ("nmoshv_m32", "nmosHV", {"w": "320u", "l": "1u", "ng": 32}),
    ("rppd_master_load", "rppd", {"w": "0.6u", "l": "0.8u"}),
    ("rppd_slave_load", "rppd", {"w": "1u", "l": "0.8u"}),
    ("rppd_slave_tail", "rppd", {"w": "2u", "l": "1.3u"}),
    ("rppd_follower", "rppd", {"w": "1u", "l": "2.42u"}),
    ("rppd_driver_load", "rppd", {"w": "8u", "l": "2.62u"}),
    ("rppd_driver_common", "rppd", {"w": "8u", "l": "5.28u"}),
    ("rppd_driver_tail", "rppd", {"w": "8u", "l": "1.9u"}),
    ("cmim_driver", "cmim", {"w": "35u", "l": "35u"}),
]

for index, (name, pcell, parameters) in enumerate(devices):
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} not found in SG13_dev")
    cell = layout.cell(layout.add_cell(name))
    cell.copy_tree(variant)
    cell.flatten(True)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(index * 60.0, 0)))

for cell in list(layout.each_cell()):
    if cell.name not in [name for name, _, _ in devices] + ["slice_devices"]:
        layout.delete_cell(cell.cell_index())

layout.write(output)
