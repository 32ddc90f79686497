# ----------------------------------------------------------------------
# devices.py            Kit PCells for the delay line layout
# ----------------------------------------------------------------------

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# name           pcell     parameters
DEVICES = [
    ("rppd_re",     "rppd",   {"w": "1u",    "l": "0.81u"}),
    ("rppd_load",   "rppd",   {"w": "2u",    "l": "1.29u"}),
    ("rppd_rc",     "rppd",   {"w": "4u",    "l": "0.9u"}),
    ("rppd_rf",     "rppd",   {"w": "1u",    "l": "1.48u"}),
    ("rppd_dummy",  "rppd",   {"w": "2u",    "l": "3.02u"}),
    ("rppd_tail",   "rppd",   {"w": "0.75u", "l": "0.6u"}),
    ("cmim_ce",     "cmim",   {"w": "1.2u",  "l": "1.2u"}),
    ("cmim_ct",     "cmim",   {"w": "3.5u",  "l": "3.5u"}),
    ("cmim_cf",     "cmim",   {"w": "1.65u", "l": "1.65u"}),
    ("nmos_tail",   "nmosHV", {"w": "100u",  "l": "1u",    "ng": "5"}),
    ("nmos_ref",    "nmosHV", {"w": "10u",   "l": "1u",    "ng": "2"}),
    ("nmos_off",    "nmosHV", {"w": "1u",    "l": "0.45u", "ng": "1"}),
    ("pmos_clamp",  "pmosHV", {"w": "1u",    "l": "0.45u", "ng": "1"}),
    ("ntap_tie",    "ntap1",  {"w": "1u",    "l": "0.6u"}),
]


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, pcell, parameters in DEVICES:
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"error: PCell {pcell} gave no cell for {parameters}")
        if variant.bbox().empty():
            raise SystemExit(f"error: PCell {pcell} drew nothing for {parameters}")
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.name not in {name for name, _, _ in DEVICES}:
            layout.delete_cell(cell.cell_index())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_line_devices.gds")
