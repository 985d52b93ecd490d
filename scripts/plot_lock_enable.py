#!/usr/bin/env python3
# Lock-from-enable plot
import argparse
import resource
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from txpll import calibration, logicbench  # noqa: E402
from txpll.analog_model import FORCED_LEVEL  # noqa: E402
from txpll.model.blocks import BlockData  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PLOT = ROOT / "doc/plots/lock_enable_tt.png"
N_INT = 8
K_FRAC = 254
SEED = 1
AFTER_S = 2e-6
PHASE_COLOURS = {"start-up": "tab:grey", "band search": "tab:blue", "trim": "tab:orange",
                 "acquisition": "tab:purple", "lock": "tab:green"}

# This script draws doc/plots/lock_enable_tt.png; the PNG is generated, not drawn by hand.


def phases(trace):
    """Contiguous (name, start, end) stretches of the sequencer, in seconds from enable."""
    time_s = trace["time"]
    enabled = [i for i, en in enumerate(trace["en"]) if en]
    if not enabled:
        return []
    first_band = trace["band"][enabled[0]]
    searching = trimming = False
    names = []
    for i in range(len(time_s)):
        cal = trace["cal"][i]
        if not trace["en"][i]:
            names.append(None)
            continue
        searching = searching or trace["band"][i] != first_band
        trimming = cal != 0 and (trimming or cal in (1, 3))
        if trace["lock"][i]:
            names.append("lock")
        elif cal == 0:
            names.append("acquisition")

        # the code is divided out and v(ctrl) held at 0.80 V before release
        elif trimming:
            names.append("trim")
        else:
            names.append("band search" if searching else "start-up")

    # merge runs of one name, each row standing for the cycle that ends at its time
    stretches = []
    for i, name in enumerate(names):
        start = time_s[i - 1] if i else time_s[i]
        if name is None:
            continue
        if stretches and stretches[-1][0] == name and stretches[-1][2] == start:
            stretches[-1][2] = time_s[i]
        else:
            stretches.append([name, start, time_s[i]])
    return [tuple(stretch) for stretch in stretches]


def main(blocks_path, output, run, work):
    print("reading %s" % blocks_path, flush=True)
    blocks = BlockData.load(blocks_path)
    if "synthetic" in blocks.notes.get("source", ""):
        print("note: %s holds synthetic block data, not block simulations" % blocks_path, flush=True)
        basis = "synthetic block data"
    else:
        basis = "block benches, ring and pump extracted"

    # run the sequencer from enable to past lock
    print("running the RTL sequencer around the %s model, N %d, k %d, seed %d"
          % (blocks.corner, N_INT, K_FRAC, SEED), flush=True)
    started = time.process_time()
    seconds, trace = logicbench.lock_trace(blocks, N_INT, K_FRAC, seed=SEED, folder=work, after_s=AFTER_S)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    stretches = phases(trace)
    print("lock %.2f us after enable (model result), %d cycles traced, %.1f s CPU"
          % (seconds * 1e6, len(trace["time"]), cpu), flush=True)
    for name, start, end in stretches:
        print("  %-12s %6.2f to %6.2f us" % (name, start * 1e6, end * 1e6), flush=True)
    settled = [i for i, locked in enumerate(trace["lock"]) if locked]
    if settled:
        i = settled[0]
        print("at lock: band %d, code %d, v(ctrl) %.3f V, ring %.2f MHz"
              % (trace["band"][i], trace["icp"][i], trace["vctrl"][i], trace["frequency"][i] / 1e6), flush=True)

    # the four panels
    time_us = np.asarray(trace["time"]) * 1e6
    target = calibration.REFERENCE_HZ * (N_INT + K_FRAC / calibration.MODULUS)
    figure, (control, codes, ring, lock) = plt.subplots(
        4, 1, figsize=(7, 6), sharex=True, gridspec_kw={"height_ratios": [3, 2, 3, 1]})
    control.plot(time_us, trace["vctrl"], linewidth=1.0, color="black")
    for level in FORCED_LEVEL.values():
        control.axhline(level, color="grey", linestyle=":", linewidth=0.7)
    control.set_ylabel("v(ctrl) (V)")
    codes.step(time_us, trace["band"], where="pre", linewidth=1.0, color="tab:blue")
    codes.set_ylabel("band", color="tab:blue")
    codes.set_ylim(-0.5, 9.5)
    codes.set_yticks(range(0, 8, 2))
    pump = codes.twinx()
    pump.step(time_us, trace["icp"], where="pre", linewidth=1.0, color="tab:red")
    pump.set_ylabel("pump code", color="tab:red")
    pump.set_ylim(0, max(40, max(trace["icp"]) + 8))
    frequency = np.asarray(trace["frequency"]) / 1e6
    shown = np.asarray(trace["en"], dtype=bool)
    ring.plot(time_us[shown], frequency[shown], linewidth=1.0, color="black",
              label="ring, mean over each cycle")
    ring.axhline(target / 1e6, color="tab:green", linestyle="--", linewidth=0.8,
                 label="N + k/509 times 100 MHz, %.1f MHz" % (target / 1e6))
    ring.set_ylabel("ring (MHz)")
    ring.legend(fontsize=7, loc="lower right")
    lock.step(time_us, trace["lock"], where="pre", linewidth=1.0, color="tab:green")
    lock.set_ylabel("lock")
    lock.set_ylim(-0.2, 1.2)
    lock.set_yticks([0, 1])
    lock.set_xlabel("time from enable (us)")
    lock.set_xlim(0, time_us[-1])

    # shade and name the phases
    for axis in (control, codes, ring, lock):
        axis.grid(True, alpha=0.3)
        for name, start, end in stretches:
            axis.axvspan(start * 1e6, end * 1e6, color=PHASE_COLOURS[name], alpha=0.08, linewidth=0)
    for name, start, end in stretches:
        control.text(0.5 * (start + end) * 1e6, 1.02, name, transform=control.get_xaxis_transform(),
                     ha="center", va="bottom", fontsize=7, color=PHASE_COLOURS[name])
    lock.axvline(seconds * 1e6, color="tab:green", linestyle="--", linewidth=0.8)
    lock.text(seconds * 1e6, 0.5, " %.2f us" % (seconds * 1e6), fontsize=7, va="center")

    figure.suptitle("RTL sequencer around the loop model fitted at %s (%s), N = %d, k = %d\n"
                    "model result from %s, lock %.2f us after enable"
                    % (blocks.corner, basis, N_INT, K_FRAC, run, seconds * 1e6), fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print("wrote %s" % output, flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="lock from enable of the RTL sequencer around the loop model")
    parser.add_argument("blocks", help="block data JSON")
    parser.add_argument("output", nargs="?", default=DEFAULT_PLOT, help="PNG to write")
    parser.add_argument("--run", default="the block data given", help="run named in the title")
    parser.add_argument("--work", default=None, help="folder for the simulation build (build/logic unless given)")
    args = parser.parse_args()
    main(args.blocks, args.output, args.run, args.work)
