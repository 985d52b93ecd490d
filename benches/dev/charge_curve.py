# Detector and pump charge curve without mismatch
import argparse
import sys
from pathlib import Path

from txpll import fracspur, ngspice, pump
from txpll import measure as waveform

ROOT = Path(__file__).resolve().parents[2]
MODELS = "/opt/pdk/sky130A/libs.tech/combined"
CELLS = ["txpll_bias", "txpll_reg", "txpll_pfd", "txpll_cp", "txpll_lf"]

# Corners of the sign-off, each with the code and lock voltage that the fractional-spur bench
# trims to without mismatch
CORNERS = {
    "tt": {"process": "tt", "rescap": "typical", "vdd": 1.8, "temp": 27, "code": 28, "control": 0.8067},
    "ss_hot": {"process": "ss", "rescap": "high", "vdd": 1.71, "temp": 125, "code": 38, "control": 0.6818},
    "ff_cold": {"process": "ff", "rescap": "low", "vdd": 1.89, "temp": -40, "code": 21, "control": 0.6465},
}

# Waveform run: isolated events at these errors, each followed by cycles at zero error
WAVE_ERRORS_S = tuple(value * 1e-9 for value in (-1, -0.3, -0.1, 0, 0.1, 0.3, 1))
WAVE_STEP_S = 5e-12
WAVE_CPU_LIMIT_S = 400
WAVE_NODES = ["v(ref)", "v(div)", "i(vhold)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(xcp.su1)", "v(xcp.su2)",
              "v(xcp.sd1)", "v(xcp.sd2)", "v(xcp.np)", "v(xcp.nn)", "v(xcp.vidle)", "v(xpfd.u_y)", "v(xpfd.d_y)",
              "v(xpfd.rst)", "v(xpfd.rst_o)", "v(xpfd.rstb_o)"]
SWITCHES = [("xmsu1", "pfet_01v8_lvt"), ("xmsu2", "pfet_01v8_lvt"), ("xmsd1", "nfet_01v8_lvt"),
            ("xmsd2", "nfet_01v8_lvt")]


def header(name):
    """Model header of one corner with mismatch off, as signoff writes it."""
    corner = CORNERS[name]
    rescap = "res_%s__cap_%s" % (corner["rescap"], corner["rescap"])
    level = {"typical": "nom"}.get(corner["rescap"], corner["rescap"])
    lines = ["* %s without mismatch" % name,
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             ".include %s/continuous/parameters_fet_%s.spice" % (MODELS, corner["process"]),
             ".include %s/continuous/parameters_res_%s.spice" % (MODELS, level),
             ".include %s/continuous/parameters_cap_%s.spice" % (MODELS, level)]
    lines += [".include %s/continuous/models_%s.spice" % (MODELS, part)
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [".include %s/corners/%s.spice" % (MODELS, corner["process"]),
              ".include %s/corners/%s/specialized_cells.spice" % (MODELS, corner["process"]),
              ".include %s/rescap/%s.spice" % (MODELS, rescap),
              ".include %s/rescap/%s__lin.spice" % (MODELS, rescap),
              ".option seed=1", ".temp %g" % corner["temp"], ".param vdd=%g" % corner["vdd"], ""]
    return "\n".join(lines)


def cells():
    text = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / ("%s.spice" % cell)
        if not path.is_file():
            raise ngspice.SimulationError("missing %s, run make netlists" % path)
        text.append(path.read_text())
    return "\n".join(text)


def wave_deck(bench, settings, control):
    """Charge deck of a few isolated events, writing the detector's and pump's inner nodes."""
    schedule = fracspur.charge_schedule(WAVE_ERRORS_S)
    deck = fracspur.charge_deck(bench.header, bench.netlist, bench.vdd, settings, control, schedule)
    probes = " ".join(WAVE_NODES + ["@m.xcp.%s.msky130_fd_pr__%s[id]" % pair for pair in SWITCHES])
    edits = [(".control\ntran %g" % fracspur.CHARGE_STEP_S, ".control\nsave %s\ntran %g" % (probes, WAVE_STEP_S)),
             ("wrdata charge.txt i(vhold) v(ref) v(div) v(up) v(dn)", "wrdata waves.txt %s" % probes)]
    for old, new in edits:
        if old not in deck:
            raise ngspice.SimulationError("charge deck has no line %r to extend" % old.splitlines()[-1])
        deck = deck.replace(old, new)
    return deck


def main():
    parser = argparse.ArgumentParser(description="Run from the repository root after make netlists.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--code", type=int)
    parser.add_argument("--control", type=float)
    parser.add_argument("--cells", help="netlist of the cells in place of build/netlist")
    parser.add_argument("--waves", action="store_true", help="also write inner nodes of a few isolated events")
    parser.add_argument("--out", default="build/dev/charge")
    args = parser.parse_args()
    corner = CORNERS[args.corner]
    code = args.code or corner["code"]
    control = args.control or corner["control"]
    folder = ROOT / args.out / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(args.corner))
    (folder / "cells.spice").write_text(Path(args.cells).read_text() if args.cells else cells())
    bench = pump.Bench(folder / "header.spice", folder / "cells.spice", folder,
                       {"name": args.corner, "vdd": corner["vdd"], "temp": corner["temp"], "seed": ""})
    settings = {"code": code, "cal": pump.NORMAL_CAL, "band": 0}
    print("charge curve: %s, code %d, v(ctrl) %.4f V" % (args.corner, code, control), flush=True)

    # Measure the reset pulse and the charge curve as the fractional-spur bench does
    curve = fracspur.measure_charge(bench, settings, control)
    reset = fracspur.read_reset(folder / "charge" / "charge.txt", bench.vdd)
    print("charge curve: late slope %.3f uA, early %.3f uA (%+.3f%%)" % (
        curve.late_line[0] * 1e6, curve.early_line[0] * 1e6, 100 * curve.slope_difference))
    for error, value in zip(curve.errors, curve.charges):
        print("  e %+9.2f ps  Q %+9.4f fC  Q/I - e %+7.2f ps" % (error * 1e12, value * 1e15,
                                                              (value / curve.mean - error) * 1e12))

    # Write the waveforms of a few small and large errors
    if args.waves:
        bench.run(wave_deck(bench, settings, control), "waves", WAVE_CPU_LIMIT_S)
        print("charge curve: waveforms in %s" % (folder / "waves" / "waves.txt"), flush=True)
    print("charge_step_ps = %.4g" % (curve.step * 1e12))
    print("reset_pulse_ps = %.4g" % (reset * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasureError, OSError, ValueError) as error:
        print("charge curve: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        ngspice.print_cpu_time()
