#!/usr/bin/env python3
# gm/ID table lookup

import argparse
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "tables"
COLUMNS = ["gm_id_per_v", "id_w_a_per_um", "ft_hz", "gain", "vdsat_v", "vth_v", "vgs_v"]


def load(device, corner, tables=TABLES):
    path = Path(tables) / f"gmid_{device}_{corner}.csv"
    with open(path) as handle:
        handle.readline()
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def at_length(table, length, key, value):
    rows = table["l_um"] == length
    column = table[key][rows]

    # take the crossing at the highest VGS, because the pfet_01v8 gm/ID curve has a
    # weak-inversion hump and can cross one gm/ID up to three times
    crossings = np.nonzero((column[:-1] - value) * (column[1:] - value) <= 0)[0]
    if len(crossings) == 0:
        raise ValueError(f"{key} = {value:g} outside {column.min():.4g} to {column.max():.4g} at L = {length:g} um")
    k = crossings[-1]
    weight = 0.0 if column[k + 1] == column[k] else (value - column[k]) / (column[k + 1] - column[k])
    return {name: float(table[name][rows][k] * (1 - weight) + table[name][rows][k + 1] * weight) for name in COLUMNS}


def lookup(device, corner, length, value, key="gm_id_per_v", tables=TABLES):
    table = load(device, corner, tables)
    lengths = np.unique(table["l_um"])
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"L = {length:g} um outside {lengths[0]:g} to {lengths[-1]:g} um")

    # interpolate linearly between the two nearest swept lengths
    upper = int(np.searchsorted(lengths, length))
    if lengths[upper] == length:
        return at_length(table, length, key, value)
    short, long = lengths[upper - 1], lengths[upper]
    weight = (length - short) / (long - short)
    below, above = at_length(table, short, key, value), at_length(table, long, key, value)
    return {name: (1 - weight) * below[name] + weight * above[name] for name in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description="Look up a device in the gm/ID tables.")
    parser.add_argument("device", help="nfet_01v8, pfet_01v8 or pfet_01v8_lvt")
    parser.add_argument("corner", help="tt, slow_cold or fast_hot")
    parser.add_argument("length", type=float, help="L in um")
    parser.add_argument("value", type=float, help="gm/ID in 1/V, or the quantity named by --by")
    parser.add_argument("--by", default="gm_id_per_v", choices=["gm_id_per_v", "id_w_a_per_um", "vgs_v"],
                        help="column that value refers to")
    parser.add_argument("--tables", default=TABLES, help="table folder")
    arguments = parser.parse_args()

    try:
        row = lookup(arguments.device, arguments.corner, arguments.length, arguments.value,
                     arguments.by, arguments.tables)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.device} {arguments.corner} L = {arguments.length:g} um, {arguments.by} = {arguments.value:g}")
    print(f"  gm/ID  {row['gm_id_per_v']:.4g} /V")
    print(f"  ID/W   {row['id_w_a_per_um']:.4g} A/um")
    print(f"  ft     {row['ft_hz']:.4g} Hz")
    print(f"  gain   {row['gain']:.4g}")
    print(f"  VDSAT  {row['vdsat_v']:.4g} V")
    print(f"  VTH    {row['vth_v']:.4g} V")
    print(f"  VGS    {row['vgs_v']:.4g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
