import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# DEVICES AND GRID
DEVICES = {
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]},
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0]},
}
WIDTH = 5.0  # um, one finger; tables are per um of width
DRAIN_VOLTAGES = [0.2, 0.4, 0.6]
COLUMNS = ["length_um", "vds", "vgs", "id_per_um", "gm_id", "ft_ghz", "cgg_per_um_ff", "gds_per_um", "vth"]


def junction(width):
    """Source and drain junctions of a single finger with 0.29 um contacted diffusion."""
    area = 0.29 * width
    perimeter = 2 * (0.29 + width)
    return area, perimeter


def deck(device, polarity, length, vds, corner, temp):
    area, perimeter = junction(WIDTH)
    sign = "" if polarity > 0 else "-"
    probe = f"@m.xdut.msky130_fd_pr__{device}"
    quantities = ["id", "gm", "cgg", "gds", "vth"]
    saves = " ".join(f"{probe}[{name}]" for name in quantities)
    columns = " ".join(f"{probe}[{name}]" for name in quantities)
    return f"""* gm/ID table {device}
.lib {os.path.expandvars(KIT_LIBRARY)} {corner}
.option temp={temp}
vg g 0 0
vd d 0 {sign}{vds}
xdut d g 0 0 sky130_fd_pr__{device} L={length} W={WIDTH} nf=1 as={area:.4f} ad={area:.4f} ps={perimeter:.4f} pd={perimeter:.4f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
dc vg 0 {sign}1.2 {sign}0.01
wrdata table.txt {columns}
.endc
.end
"""


def sweep(device, polarity, length, vds, corner, temp):
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        Path(folder, "sweep.sp").write_text(deck(device, polarity, length, vds, corner, temp))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        table = Path(folder, "table.txt")
        if result.returncode != 0 or not table.exists():
            raise RuntimeError(f"ngspice failed for {device} L={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(table, skiprows=1)
    vgs, drain_current, gm, cgg, gds, vth = data.T
    drain_current = np.abs(drain_current)
    gm = np.abs(gm)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(drain_current > 0, gm / drain_current, np.nan)
        ft = np.where(cgg > 0, gm / (2 * np.pi * cgg), np.nan)
    rows = np.column_stack([
        np.full_like(vgs, length), np.full_like(vgs, vds), np.abs(vgs),
        drain_current / WIDTH, gm_id, ft / 1e9, cgg / WIDTH * 1e15, np.abs(gds) / WIDTH, np.abs(vth),
    ])
    return rows[1:]


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's devices")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()

    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for device in arguments.device or DEVICES:
        settings = DEVICES[device]
        points = [(length, vds) for length in settings["lengths"] for vds in DRAIN_VOLTAGES]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            blocks = list(pool.map(
                lambda point: sweep(device, settings["polarity"], *point, arguments.corner, arguments.temp),
                points,
            ))
        table = np.vstack(blocks)
        name = Path(arguments.out, f"{device}_{arguments.corner}_{arguments.temp:g}C.csv")
        np.savetxt(name, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
        print(f"{name}: {len(table)} rows")


if __name__ == "__main__":
    main()
