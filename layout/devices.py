# Kit devices from the SG13_dev PCells, one flat cell each, for Magic to place.
# klayout -zz -r layout/devices.py -rd out=build/layout/devices.gds
import pya

DEVICES = {
    "npn_nx10": ("npn13G2", {"Nx": 10}),
    "rppd_6x52": ("rppd", {"w": "6u", "l": "52u", "b": "0"}),
    "rppd_05x384": ("rppd", {"w": "0.5u", "l": "384u", "b": "0"}),
    "cmim_unit": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "nhv_1u_1": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "nhv_4u_1": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": "1"}),
    "nhv_8u_1": ("nmosHV", {"w": "8u", "l": "0.45u", "ng": "1"}),
    "nhv_10u_1": ("nmosHV", {"w": "10u", "l": "0.45u", "ng": "1"}),
    "nhv_16u_2": ("nmosHV", {"w": "16u", "l": "0.45u", "ng": "2"}),
    "nhv_20u_2": ("nmosHV", {"w": "20u", "l": "0.45u", "ng": "2"}),
    "nhv_32u_4": ("nmosHV", {"w": "32u", "l": "0.45u", "ng": "4"}),
    "nhv_40u_4": ("nmosHV", {"w": "40u", "l": "0.45u", "ng": "4"}),
    "nhv_80u_8": ("nmosHV", {"w": "80u", "l": "0.45u", "ng": "8"}),
    "phv_2u_1": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "ptap_1u": ("ptap1", {"w": "1u", "l": "1u"}),
    "ptap_row": ("ptap1", {"w": "236u", "l": "1u"}),
    "ntap_1u": ("ntap1", {"w": "1u", "l": "1u"}),
}

layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, values) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", values)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

for index in list(layout.each_top_cell()):
    if layout.cell(index).name not in DEVICES:
        layout.delete_cell_rec(index)
layout.write(out)
