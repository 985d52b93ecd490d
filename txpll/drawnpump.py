# Drawn pump mismatch bench
import sys

from txpll import calibration, ngspice, pump
from txpll import measure as waveform

CODES = (8, 32, 63)
BIAS_NETLIST = ngspice.ROOT / "build" / "netlist" / "txpll_bias.spice"


def cells_file(netlist, folder):
    """A netlist file that reads the drawn pump and the bias schematic that feeds it."""
    if not BIAS_NETLIST.is_file():
        raise ngspice.SimulationError("missing %s (make netlists)" % BIAS_NETLIST)
    path = folder / "pump_bias.spice"
    path.write_text("* drawn pump and bias schematic\n.include %s\n.include %s\n" % (netlist, BIAS_NETLIST))
    return path


def window_deck(header, cells, vdd, codes):
    """The pump bench's window sweeps at each of CODES in one deck, without its draw probes.

    A sample of this bench runs one deck, so there are no draws to compare across decks. The
    sweeps at code C write windowC_up.txt and windowC_down.txt.
    """
    low, _, _ = pump.window_span(vdd)
    lines = pump.head("* drawn pump currents and idle node over the window", header, cells)
    lines += pump.bench_lines(vdd, {"code": codes[0], "cal": pump.NORMAL_CAL, "band": 0}, 2, held=low,
                              drive=pump.WINDOW_DRIVE)
    lines += [".options klu", ".control", "save i(vhold) v(vcp) v(xcp.vidle)"]
    for code in codes:
        lines += ["alter vicp%d dc=%g" % (bit, level * vdd) for bit, level in enumerate(pump.bits(code, calibration.CODE_BITS))]
        lines += pump.window_sweeps(vdd, "window%d" % code)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def worst_code(results):
    """(code, signed mismatch) of the largest mismatch over RESULTS, a {code: window figures} map."""
    if not results:
        raise waveform.MeasureError("no code was measured")
    code = max(results, key=lambda key: results[key]["mismatch_max"])
    return code, results[code]["mismatch_worst"]


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    low, high, _ = pump.window_span(vdd)
    print("cp: corner %s, %g V, %g C, sample seed %s; window %.2f to %.2f V"
          % (corner["name"], vdd, corner["temp"], corner["seed"] or "none", low, high), flush=True)
    cells = cells_file(netlist, folder)

    # Sweep up alone and down alone over the window at each code
    ngspice.run(window_deck(header, cells, vdd, CODES), folder / "window", "window",
                cpu_limit_s=len(CODES) * pump.WINDOW_CPU_LIMIT_S)
    results = {}
    for code in CODES:
        sweeps = [pump.read_window(folder / "window" / ("window%d_%s.txt" % (code, direction)), vdd)
                  for direction in ("up", "down")]
        figures = pump.window_figures(sweeps[0], sweeps[1], (low + high) / 2)
        for direction in ("up", "down"):
            pump.check_current(direction, figures[direction + "_lock"], code)
        results[code] = figures
        print("cp: code %d, up %.3f uA, down %.3f uA mid-window, worst mismatch %+.3f%%, idle error %+.2f mV"
              % (code, figures["up_lock"] * 1e6, figures["down_lock"] * 1e6, figures["mismatch_worst"],
                 figures["idle_error_signed"] * 1e3), flush=True)

    code, worst = worst_code(results)
    print("cp: largest mismatch %+.3f%% at code %d" % (worst, code), flush=True)
    print("mismatch_max_pct = %.6g" % abs(worst), flush=True)
    print("mismatch_code = %d" % code, flush=True)


def run():
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasureError, OSError, ValueError) as error:
        print("cp: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        ngspice.print_cpu_time()
