#!/usr/bin/env python3
# Locked phase noise plot
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from txpll.model import fit, noise  # noqa: E402
from txpll.model.blocks import BlockData  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_BLOCKS = ROOT / "tests/cases/model/nominal_blockdata.json"
DEFAULT_PLOT = ROOT / "doc/plots/phase_noise_tt.png"
N_INT = 8
K_FRAC = 254
LABELS = {"ring": "ring", "regulator": "regulator and bias on vreg", "pump": "pump", "r1": "R1", "r3": "R3",
          "quantisation": "modulator quantisation, linear loop"}

# This script draws doc/plots/phase_noise_tt.png; the PNG is generated, not drawn by hand.


def main(blocks_path, output, run):
    print("reading %s" % blocks_path, flush=True)
    blocks = BlockData.load(blocks_path)
    synthetic = "synthetic" in blocks.notes.get("source", "")
    if synthetic:
        print("note: %s holds the synthetic nominal case, not block simulations" % blocks_path, flush=True)
        basis = "hand-written nominal block data through the fitted loop, not a simulation"
    else:
        basis = "simulated sensitivities and device noise through the fitted loop"

    # fit the loop as the sequencer trims it, every count from phase 0
    fitted = fit.fit(blocks, N_INT, K_FRAC, phases=1)[0]
    spectrum = noise.spectra(blocks, [fitted])[0][0]
    print("N %d, k %d at %s: band %d, code %d, total %.2f ps rms from 10 kHz to 50 MHz with the sampled loop,"
          " %.2f ps through a linear loop (model estimate)"
          % (N_INT, K_FRAC, blocks.corner, fitted.band, fitted.code, spectrum.jitter_nonlinear() * 1e12,
             spectrum.jitter() * 1e12), flush=True)

    # draw each source, the sampled quantisation and both totals
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for name in noise.SOURCES:
        axes.semilogx(spectrum.frequency, noise.ssb_dbc(spectrum.sources[name]), linewidth=0.9,
                      label="%s, %.2f ps" % (LABELS[name], spectrum.jitter(name) * 1e12))
    axes.semilogx(spectrum.frequency, noise.ssb_dbc(spectrum.sampled), linewidth=0.9, linestyle="--",
                  label="modulator quantisation, sampled loop with the charge curve, %.2f ps"
                  % (spectrum.jitter_sampled() * 1e12))
    axes.semilogx(spectrum.frequency, noise.ssb_dbc(spectrum.total), color="grey", linewidth=1.2,
                  label="total through a linear loop, %.2f ps rms" % (spectrum.jitter() * 1e12))
    axes.semilogx(spectrum.frequency, noise.ssb_dbc(spectrum.nonlinear_total), color="black", linewidth=1.4,
                  label="total with the sampled loop, %.2f ps rms" % (spectrum.jitter_nonlinear() * 1e12))
    axes.set_xlim(noise.BAND)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="lower left")
    axes.set_title("Model estimate of locked L(f), N = %d, k = %d, %s, from %s\n(%s)"
                   % (N_INT, K_FRAC, blocks.corner, run, basis), fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print("wrote %s" % output, flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="locked phase noise by source from saved block data")
    parser.add_argument("blocks", nargs="?", default=DEFAULT_BLOCKS, help="block data JSON")
    parser.add_argument("output", nargs="?", default=DEFAULT_PLOT, help="PNG to write")
    parser.add_argument("--run", default="the synthetic nominal case", help="run named in the title")
    args = parser.parse_args()
    main(args.blocks, args.output, args.run)
