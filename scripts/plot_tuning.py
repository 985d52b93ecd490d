#!/usr/bin/env python3
# Ring tuning curves plot
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_TABLE = ROOT / "build/signoff/txpll.sim.ring/spec/ring/tt/ring_tuning.csv"
DEFAULT_PLOT = ROOT / "doc/plots/ring_tuning_tt.png"


def read_table(path):
    bands = defaultdict(lambda: ([], []))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vctrl_v", "freq_mhz"]:
            raise ValueError("%s: columns %s" % (path, reader.fieldnames))
        for row in reader:
            controls, freqs = bands[int(row["band"])]
            controls.append(float(row["vctrl_v"]))
            freqs.append(float(row["freq_mhz"]))
    if sorted(bands) != list(range(8)):
        raise ValueError("%s: bands %s, need 0..7" % (path, sorted(bands)))
    return bands


def main(table, output):
    print("reading %s" % table)
    bands = read_table(table)

    # draw one curve a band with the target range shaded
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.axhspan(800, 1000, color="0.9", label="0.80 to 1.00 GHz")
    for band, (controls, freqs) in sorted(bands.items()):
        axes.plot(controls, freqs, marker=".", linewidth=0.9, label="band %d" % band)
    axes.axvline(0.8, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("v(ctrl) (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    axes.set_title("txpll_vco tuning at tt over the pump window (extracted layout)", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print("wrote %s" % output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    main(arguments[0] if arguments else DEFAULT_TABLE, arguments[1] if len(arguments) > 1 else DEFAULT_PLOT)
