"""Hold SNM table of hold_vs_sizes.sp over corners, rotated-axis method."""
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = [("tt", 27), ("ss", -40), ("ff", 105), ("sf", -40), ("sf", 105), ("fs", -40), ("fs", 105)]
SIZES = ["0.5/0.15", "0.35/0.15", "1.0/0.15", "2.0/0.15",
         "0.5/0.25", "0.5/0.5", "1.0/0.5", "1.0/1.0"]


def snm(x, y):
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    order = np.argsort(u)
    u, v = u[order], v[order]

    # both inverters are the same, so the two lobes mirror about u = 0
    grid = np.linspace(0, min(u.max(), -u.min()) * 0.999, 2000)
    gap = np.abs(np.interp(grid, u, v) - np.interp(-grid, u, v))
    return gap.max() / np.sqrt(2)


def run(process, temp, workdir):
    body = (HERE / "hold_vs_sizes.sp").read_text().splitlines()
    lib = f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}"
    deck = [body[0], lib, f".temp {temp}"] + body[1:]
    path = workdir / f"hold_{process}_{temp}.sp"
    path.write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", path.name], cwd=workdir, check=True, capture_output=True)
    data = np.loadtxt(workdir / "hold_curves.txt")
    if data.ndim != 2 or data.shape[1] != len(SIZES) + 1:
        sys.exit(f"garbled curves from {path.name}")
    return [snm(data[:, 0], data[:, k + 1]) * 1000 for k in range(len(SIZES))]


def main():
    print("corner temp " + " ".join(SIZES))
    with tempfile.TemporaryDirectory() as name:
        for process, temp in CORNERS:
            values = run(process, temp, pathlib.Path(name))
            print(f"{process} {temp} " + " ".join(f"{v:.0f}" for v in values))


if __name__ == "__main__":
    main()
