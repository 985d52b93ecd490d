#!/usr/bin/env python3
# Draw the spread-spectrum plot
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from txpll import ssc_rtl, sscspectrum  # noqa: E402
from txpll.model import fit  # noqa: E402
from txpll.model import ssc as profile  # noqa: E402
from txpll.model.blocks import BlockData  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_BLOCKS = ROOT / "tests/cases/model/nominal_blockdata.json"
DEFAULT_PLOT = ROOT / "doc/plots/ssc.png"
SHOWN_PERIODS = 2
SPAN_MHZ = (-7.0, 3.0)

# This script draws doc/plots/ssc.png; the PNG is generated, not drawn by hand.


def main(blocks_path, output, run):
    print("reading %s" % blocks_path, flush=True)
    blocks = BlockData.load(blocks_path)
    if "synthetic" in blocks.notes.get("source", ""):
        print("note: %s holds the synthetic nominal case, not block simulations" % blocks_path, flush=True)
        basis = "hand-written nominal block data"
    else:
        basis = "block data simulated at %s" % blocks.corner

    # Fit the loop as the sequencer trims it, every count from phase 0, and run it on the RTL's ratios
    fitted = fit.fit(blocks, sscspectrum.N_INT, sscspectrum.K_FRAC, phases=1)[0]
    p = fitted.params
    off, on = sscspectrum.phases(blocks, [fitted], ssc_rtl.harness(build=False))
    off, on = off[0], on[0]
    figures = sscspectrum.measure(off, on, p.target, p.f_ref)
    print("N %d, k %d, band %d, code %d: spread %.1f ppm, overshoot %.1f ppm, rate %.3f kHz, reduction %.2f dB"
          % (sscspectrum.N_INT, sscspectrum.K_FRAC, fitted.band, fitted.code, figures.spread_ppm,
             figures.overshoot_ppm, figures.rate_hz / 1e3, figures.reduction_db), flush=True)

    # Take the 1 us mean frequency over two periods
    shown = SHOWN_PERIODS * 2 * profile.HALF_PERIOD
    mean = sscspectrum.mean_frequency_ppm(on, p.target, p.f_ref)[:shown]
    window = sscspectrum.window_samples(p.f_ref)
    time_us = np.arange(shown) / p.f_ref * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    upper.plot(time_us + window / p.f_ref * 1e6 / 2, mean, color="black", linewidth=1.0)
    upper.axhline(0.0, color="grey", linewidth=0.6, linestyle=":")
    upper.set_xlim(0, time_us[-1])
    upper.set_ylim(-5500, 500)
    upper.set_xlabel("time from spread on (us)")
    upper.set_ylabel("1 us mean frequency (ppm)")
    upper.grid(True, alpha=0.3)
    upper.set_title("Output frequency against %.4f MHz: spread %.0f ppm, rate %.2f kHz"
                    % (p.target / 1e6, figures.spread_ppm, figures.rate_hz / 1e3), fontsize=9)

    for phase, label, color in ((off, "spread off, peak %.2f dB" % figures.peak_off_db, "grey"),
                                (on, "spread on, peak %.2f dB" % figures.peak_on_db, "black")):
        offsets, level = sscspectrum.rbw_trace(phase, p.f_ref)
        keep = (offsets >= SPAN_MHZ[0] * 1e6) & (offsets <= SPAN_MHZ[1] * 1e6)
        lower.plot(offsets[keep] / 1e6, level[keep], color=color, linewidth=0.9, label=label)
    lower.set_xlim(SPAN_MHZ)
    lower.set_ylim(-60, 5)
    lower.set_xlabel("offset from %.4f MHz (MHz)" % (p.target / 1e6))
    lower.set_ylabel("power in 100 kHz RBW (dBc)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7, loc="upper left")
    lower.set_title("Output spectrum over three periods, reduction %.2f dB" % figures.reduction_db, fontsize=9)

    figure.suptitle("Model, N = %d, k = %d: loop fitted to %s, driven by the RTL's ratio words\n(%s)"
                    % (sscspectrum.N_INT, sscspectrum.K_FRAC, basis, run), fontsize=8)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print("wrote %s" % output, flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="spread-spectrum output frequency and spectrum from saved block data")
    parser.add_argument("blocks", nargs="?", default=DEFAULT_BLOCKS, help="block data JSON")
    parser.add_argument("output", nargs="?", default=DEFAULT_PLOT, help="PNG to write")
    parser.add_argument("--run", default="the synthetic nominal case", help="run named in the title")
    args = parser.parse_args()
    main(args.blocks, args.output, args.run)
