#!/usr/bin/env python3
# Lock transient plot
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from txpll import closedloop as loop  # noqa: E402
from txpll import measure, ngspice  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    waves = ngspice.read_wrdata(folder / "loop.txt", ["ref", "div", "vctrl", "ivdd"])
    time = waves["time"]
    vdd = float(np.max(waves["ref"]))
    print("plotting %s" % folder)

    # phase error of every reference cycle
    start = 50e-9
    errors = loop.phase_errors(time, waves["ref"], waves["div"], vdd / 2, start, strict=False)
    edges = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    edges = edges[edges >= start]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time * 1e6, waves["vctrl"], linewidth=0.6)
    upper.set_ylabel("v(ctrl) (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(edges * 1e6, errors * 1e9, ".", markersize=2)
    lower.set_ylabel("phase error (ns)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.suptitle("Closed loop on transistors at tt, N = 8, k = 254 (schematic, loop bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print("wrote %s" % output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
