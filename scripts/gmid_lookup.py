#!/usr/bin/env python3
"""Look up a bias point in the gm/ID tables: density, gate voltage and intrinsic gain."""
import argparse
import csv
from pathlib import Path

import numpy as np


def load(device, corner, folder="build/gmid"):
    with Path(folder, f"{device}_{corner}.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([float(r[key]) for r in rows]) for key in rows[0]}


def at_gm_id(table, length_um, gm_id):
    pick = np.isclose(table["l_um"], length_um)
    strong = table["gm_id"][pick]
    # gm/ID falls monotonically with gate voltage above weak inversion
    order = np.argsort(strong)
    point = {}
    for key in ("vgs", "id_per_um", "gm_gds", "ft_hz", "vth", "vdsat"):
        point[key] = float(np.interp(gm_id, strong[order], table[key][pick][order]))
    return point


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("device", choices=["sg13_lv_nmos", "sg13_lv_pmos"])
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    table = load(args.device, args.corner)
    for length_um in sorted(set(table["l_um"])):
        p = at_gm_id(table, length_um, args.gm_id)
        print(f"L={length_um:5.2f}u  vgs={p['vgs']:.3f}  id/W={p['id_per_um']*1e6:8.4f} uA/um  "
              f"gm/gds={p['gm_gds']:6.1f}  ft={p['ft_hz']/1e6:8.1f} MHz  vth={p['vth']:.3f}")


if __name__ == "__main__":
    main()
