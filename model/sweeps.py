#!/usr/bin/env python3
"""Model records from the parameter files of the model bench: output against load, input, clock and flying cap."""

import argparse
import csv
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import badstep  # noqa: E402

VIN = 0.40
I_LOAD = 10e-9
V_MIN = 0.66
LOADS_NA = np.arange(0, 50.01, 2.5)
CLOCK_SCALES = (0.5, 0.6, 0.75, 0.875, 1.0, 1.25, 1.5, 2.0)
C_FLY_PF = (10, 15, 20, 30, 40, 50, 60, 80)
NAME = re.compile(r"model_params_(?P<corner>\w+?)_(?P<vin>\d+\.\d+)\.json$")


def parameter_files(folder):
    found = {}
    for path in sorted(Path(folder).glob("model_params_*.json")):
        match = NAME.match(path.name)
        if not match:
            raise badstep.ModelError(f"unexpected parameter file name {path.name}")
        found.setdefault(match["corner"], {})[float(match["vin"])] = badstep.load(path)
    if not found:
        raise badstep.ModelError(f"no parameter files in {folder}")
    return found


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def loaded_least(p, where):
    """Least output at the nominal load, or None, said aloud, where no output above VIN holds."""
    try:
        return badstep.solve(p, I_LOAD).vout_least
    except badstep.ModelError as error:
        print(f"{where}: {error}")
        return None


def largest_load(p, floor=V_MIN, top=1e-6):
    """Load current at which the least output falls to floor, by bisection."""
    def least(current):
        try:
            return badstep.solve(p, current).vout_least
        except badstep.ModelError:
            return p.vin
    if least(0.0) < floor:
        return 0.0
    low, high = 0.0, top
    if least(high) >= floor:
        return high
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if least(middle) >= floor else (low, middle)
    return low


def records(folder):
    folder = Path(folder)
    summary = []
    for corner, by_input in parameter_files(folder).items():
        if VIN not in by_input:
            raise badstep.ModelError(f"{corner}: no parameters at {VIN} V")
        p = by_input[VIN]

        # output against load
        # the sweep ends where the switches lose so much gate drive that no output above VIN holds
        rows = []
        for load in LOADS_NA:
            try:
                result = badstep.solve(p, load * 1e-9)
            except badstep.ModelError:
                print(f"{corner}: no output above VIN from {load:g} nA")
                break
            rows.append((f"{load:g}", f"{result.vout_least:.5f}", f"{result.ripple * 1e3:.4f}"))
        write(folder / f"model_load_{corner}.csv", ("iload_na", "vout_v", "ripple_mv"), rows)

        # output against input, at the code trimmed at 0.40 V
        rows = []
        for vin, q in sorted(by_input.items()):
            least = loaded_least(q, f"{corner} at {vin:.2f} V")
            if least is not None:
                rows.append((f"{vin:.2f}", f"{least:.5f}", f"{q.f_clk / 1e3:.4f}"))
        write(folder / f"model_input_{corner}.csv", ("vin_v", "vout_v", "f_khz"), rows)

        # output against clock and flying capacitance
        rows = []
        for scale in CLOCK_SCALES:
            q = dataclasses.replace(p, f_clk=p.f_clk * scale)
            least = loaded_least(q, f"{corner} at {q.f_clk / 1e3:.3g} kHz")
            if least is not None:
                rows.append((f"{q.f_clk / 1e3:.4f}", f"{least:.5f}"))
        write(folder / f"model_clock_{corner}.csv", ("f_khz", "vout_v"), rows)
        rows = []
        for c_fly in C_FLY_PF:
            least = loaded_least(dataclasses.replace(p, c_fly=c_fly * 1e-12), f"{corner} with {c_fly:g} pF")
            if least is not None:
                rows.append((f"{c_fly:g}", f"{least:.5f}"))
        write(folder / f"model_cfly_{corner}.csv", ("c_fly_pf", "vout_v"), rows)

        result = badstep.solve(p, I_LOAD)
        summary.append((corner, f"{result.vout_least:.4f}", f"{result.ripple * 1e3:.3f}",
                        f"{result.r_out / 1e6:.3f}", f"{largest_load(p) * 1e9:.1f}"))
    write(folder / "model_summary.csv", ("corner", "vout_v", "ripple_mv", "r_out_mohm", "load_at_0v66_na"), summary)
    for row in summary:
        print(" ".join(row))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of model_params_CORNER_VIN.json, where the records go too")
    args = parser.parse_args()
    try:
        records(args.folder)
    except badstep.ModelError as error:
        sys.exit(f"sweeps: {error}")


if __name__ == "__main__":
    main()
