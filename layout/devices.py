# Kit PCells used by a drawn block, one cell each, for its Magic script to read
# Run: klayout -zz -r layout/devices.py -rd block=core -rd output=build/core_devices.gds (block core or slice)
import pya

# npn13G2 above Nx=1 is not in sg13g2_pr.gds, so every device comes from SG13_dev
DEVICES = {
    "core": [
        ("npn13G2_nx4", "npn13G2", {"Nx": 4}),
        ("npn13G2_nx10", "npn13G2", {"Nx": 10}),
        ("rsil_unit", "rsil", {"w": "8u", "l": "27.3u"}),
        ("rppd_emitter", "rppd", {"w": "4u", "l": "5u"}),
        ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ],
    # hv NMOS drawn as one multi-finger device in place of the schematic's m copies
    "slice": [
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
    ],
}
PITCH = {"core": 40.0, "slice": 60.0}

if block not in DEVICES:
    raise SystemExit(f"block {block} is not one of {', '.join(DEVICES)}")
devices = DEVICES[block]
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(f"{block}_devices")

for index, (name, pcell, parameters) in enumerate(devices):
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} not found in SG13_dev")
    cell = layout.cell(layout.add_cell(name))
    cell.copy_tree(variant)
    cell.flatten(True)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(index * PITCH[block], 0)))

for cell in list(layout.each_cell()):
    if cell.name not in [name for name, _, _ in devices] + [f"{block}_devices"]:
        layout.delete_cell(cell.cell_index())

layout.write(output)
