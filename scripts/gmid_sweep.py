#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice.

Writes build/gmid/DEVICE_CORNER.csv, one row for each length and gate voltage.
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 0.5
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -40), "ff_hot": ("mos_ff", 105)}
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth", "vdss", "sid", "sfl"]


def deck(device, section, temp, length_um):
    inst = "n.xm1.n" + device
    sign = "" if device.endswith("nmos") else "-"
    saves = " ".join(f"@{inst}[{q}]" for q in QUANTITIES)
    return f"""gmid
.lib {KIT}/models/cornerMOSlv.lib {section}
.temp {temp}
vg g 0 0
vd d 0 {sign}{VDS}
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1
.control
set num_threads=1
save {saves}
dc vg 0 {sign}1.2 {sign}0.01
wrdata out.txt {saves}
.endc
.end
"""


def sweep(device, corner, length_um, workdir):
    section, temp = CORNERS[corner]
    folder = Path(workdir)
    (folder / "run.sp").write_text(deck(device, section, temp, length_um))
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {p}\n" for p in sorted((KIT / "osdi").glob("*.osdi"))))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    data_file = folder / "out.txt"
    if result.returncode != 0 or not data_file.exists():
        sys.exit(f"ngspice failed for {device} L={length_um}u at {corner}:\n{result.stdout[-2000:]}")
    table = np.loadtxt(data_file)
    vgs = np.abs(table[:, 0])
    values = {q: np.abs(table[:, 2 * k + 1]) for k, q in enumerate(QUANTITIES)}
    return vgs, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for corner in args.corners:
            rows = []
            for length_um in LENGTHS_UM:
                with tempfile.TemporaryDirectory() as workdir:
                    vgs, v = sweep(device, corner, length_um, workdir)
                ids = np.maximum(v["ids"], 1e-18)
                for k in range(len(vgs)):
                    rows.append({
                        "l_um": length_um,
                        "vgs": round(vgs[k], 4),
                        "id_per_um": ids[k] / WIDTH_UM,
                        "gm_id": v["gm"][k] / ids[k],
                        "gm_gds": v["gm"][k] / max(v["gds"][k], 1e-18),
                        "ft_hz": v["gm"][k] / (2 * np.pi * max(v["cgg"][k], 1e-21)),
                        "vth": v["vth"][k],
                        "vdsat": v["vdss"][k],
                        "cgg_per_um": v["cgg"][k] / WIDTH_UM,
                        "sid": v["sid"][k],
                        "sfl": v["sfl"][k],
                    })
            path = out / f"{device}_{corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
