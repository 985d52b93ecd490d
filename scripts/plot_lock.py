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


def main(folder, output, corner):
    folder = Path(folder)
    print("plotting %s" % folder, flush=True)
    raw = ngspice.read_wrdata(folder / "loop" / "core.txt", loop.LOOP_PROBES)
    waves = dict(zip(["time"] + loop.LOOP_VECTORS, [raw["time"]] + [raw[probe] for probe in loop.LOOP_PROBES]))
    vdd = float(np.max(waves["ref"]))

    # per-cycle detector error and the windowed output phase
    first_edge = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")[0]
    ratio = loop.N_INT + loop.K_FRAC / 509
    response = loop.step_response(waves, vdd, first_edge, ratio)
    edges = response["ref_edges"]
    errors = loop.phase_errors(waves["time"], waves["ref"], waves["div"], vdd / 2, first_edge, strict=False)
    windowed = loop.window_means(response["phase"])
    final = np.mean(response["phase"][-loop.FINAL_CYCLES:])
    centres = edges[loop.WINDOW_CYCLES // 2:][:windowed.size]
    stop = waves["time"][-1]
    settle = loop.settle_figures(edges, response["phase"], response["vc1"], stop)["settle_us"] * 1e-6

    # read the step as applied
    divider = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    late = divider[divider >= loop.EARLIEST_DIVIDER_S][0] - first_edge
    locked = measure.window_mean(waves["time"], waves["vctrl"], stop - loop.DRIFT_WINDOW_S, stop)
    offset = waves["vctrl"][0] - locked

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(waves["time"] * 1e6, waves["vctrl"], linewidth=0.5, label="v(ctrl)")
    upper.plot(waves["time"] * 1e6, waves["vc1"], linewidth=1.0, label="v(vc1)")
    upper.set_ylabel("control (V)")
    upper.legend(fontsize=8, loc="upper right")
    upper.grid(True, alpha=0.3)
    lower.plot(edges[:errors.size] * 1e6, errors[:edges.size] * 1e9, ".", markersize=2, label="detector, each cycle")
    lower.plot(centres * 1e6, (windowed - final) * 1e9, linewidth=1.2,
               label="ring against N + k/509, 20-cycle mean")

    # mark the settling time and the lock window
    for axis in (upper, lower):
        axis.axvline((first_edge + settle) * 1e6, color="grey", linestyle="--", linewidth=0.8)
        axis.axvspan((stop - loop.FINAL_CYCLES / loop.REFERENCE_HZ) * 1e6, stop * 1e6, color="grey", alpha=0.12)
    lower.set_ylabel("phase error (ns)")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8, loc="upper right")
    lower.grid(True, alpha=0.3)
    figure.suptitle("Loop bench run at %s: N = %d, k = %d, v(ctrl) preset %+.1f mV off lock, divider %.2f ns late\n"
                    "transistors, ring and pump from their extracted layouts, settled at the dashed line"
                    % (corner, loop.N_INT, loop.K_FRAC, offset * 1e3, late * 1e9), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print("wrote %s" % output, flush=True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "tt")
