"""Stand-in signoff output folders."""

import numpy as np

import datasheet_records

VALUES = "row,where,value,unit,netlist\ngain,tt,11.5,dB,schematic\n"
SWEEPS_FIRST_LINE = "# written by python3 -m niara.model sweeps: model sweeps at tt (27 C), code 7"


def signoff_folder(folder):
    """A signoff output folder with two benches; the loop bench keeps its probe files at tt."""
    spec = folder / "spec"
    (spec / "mixer" / "tt").mkdir(parents=True)
    (spec / "mixer" / "tt" / "command.log").write_text("# picked code 7\ncode = 7\ngain_db = 11.5\n")
    (spec / "mixer" / "tt" / "mixer.txt").write_text("0 1\n")
    (spec / "cmfb_loop" / "tt").mkdir(parents=True)
    (spec / "cmfb_loop" / "tt" / "command.log").write_text("code = 7\nphase_margin_deg = 65\n")
    frequencies = np.logspace(3, 10, 281)
    v1, i1, v2, i2 = datasheet_records.loop_readings(frequencies)
    for state in ("crossing", "peak"):
        for run, pair in (("v", (v1, i1)), ("i", (v2, i2))):
            columns = []
            for value in pair:
                columns += [frequencies, value.real, value.imag]
            np.savetxt(spec / "cmfb_loop" / "tt" / f"loop_code7_{state}_{run}.txt", np.column_stack(columns))
    (spec / "values.csv").write_text(VALUES)
    return folder


def sweeps_folder(folder, first_line=SWEEPS_FIRST_LINE):
    """A signoff output folder of the model sweeps bench at tt, which has no rows."""
    corner = folder / "spec" / "sweeps" / "tt"
    corner.mkdir(parents=True)
    (corner / "command.log").write_text("# picked code 7\ncode = 7\ngain_small_db = 11.5126\ngain_at_5dbm_db = -3.603\n")
    (corner / "model_sweeps.csv").write_text(
        f"{first_line}\nsweep,corner,x,gain_db\n"
        "rf_power_dbm,tt,-40,11.5126\nrf_power_dbm,tt,5,-3.6030\n"
        "lo_power_dbm,tt,-10,4.9932\nlo_power_dbm,tt,6,12.7072\n"
        "temp_c,tt,-40,11.7579\ntemp_c,tt,85,10.2444\n")
    (corner / "model_tt.txt").write_text("0 1\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return folder
