# Fractional spur bench
import sys
import time

import numpy as np

from txpll import blocks, calibration, ngspice, pump
from txpll import measure as waveform
from txpll.model import fit, loop, spur

N_INT = 8
K_CAL = 254
TARGET_HZ = calibration.REFERENCE_HZ * (N_INT + K_CAL / calibration.MODULUS)
GROUPS = (("k 1 to 20", tuple(range(1, 21))), ("k 254", (254,)), ("k 489 to 508", tuple(range(489, 509))))

# Detector and pump with both inputs together, read on the second edge pair
RESET_CYCLES = 2
RESET_TAIL_S = 2e-9
RESET_STEP_S = 10e-12
RESET_CPU_LIMIT_S = 20
RESET_BLOCKS = 4
MISMATCH_AGREEMENT_PCT = 0.01

# Record of the sampled loop, whole periods of the modulus so every fractional offset has its own bin
PERIODS = spur.PERIODS
SETTLE_CYCLES = spur.SETTLE_PERIODS * spur.MODULUS


def progress(text):
    print("fracspur: %s" % text, file=sys.stderr, flush=True)


# Detector

def reset_deck(header, netlist, vdd, settings, control):
    """Detector, pump, bias and filter of the pump bench with the reference and divider together.

    The blocks come in the pump bench's order, so the pump, bias and detector carry
    the same mismatch draw as in its decks. The pump drives v(ctrl) held at CONTROL.
    """
    clocks = (pump.clock(vdd, RESET_CYCLES), pump.clock(vdd, RESET_CYCLES))
    stop = pump.FIRST_EDGE_S + (RESET_CYCLES - 1) * pump.PERIOD_S + RESET_TAIL_S
    lines = pump.head("* detector reset pulse with aligned inputs", header, netlist)
    lines += pump.bench_lines(vdd, settings, RESET_BLOCKS, held=control, clocks=clocks)
    lines += pump.start_lines(vdd, control, False)
    lines += [".options klu method=trap", ".control", "op"] + pump.draw_lines(RESET_BLOCKS) + ["destroy all"]
    lines.append("tran %g %g 0 %g" % (RESET_STEP_S, stop, RESET_STEP_S))
    lines.append("wrdata reset.txt v(ref) v(up) v(dn)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reset_overlap(waves, level, after):
    """Time that up and dn are both high after the first edges past AFTER, with the inputs together."""
    up = blocks.pulse_edges(waves["time"], waves["up"], level, after)
    down = blocks.pulse_edges(waves["time"], waves["dn"], level, after)
    overlap = min(up[1], down[1]) - max(up[0], down[0])
    if not 0 < overlap < 1e-9:
        raise waveform.MeasureError("up and dn overlap for %g s with the inputs together" % overlap)
    return overlap


def read_reset(path, vdd):
    """Reset pulse on the last edge pair of the reset run."""
    waves = ngspice.read_wrdata(path, ["ref", "up", "dn"])
    return reset_overlap(waves, vdd / 2, pump.FIRST_EDGE_S + (RESET_CYCLES - 1.5) * pump.PERIOD_S)


def measure_reset(bench, settings, control):
    deck = reset_deck(bench.header, bench.netlist, bench.vdd, settings, control)
    bench.run(deck, "reset", RESET_CPU_LIMIT_S)
    return read_reset(bench.folder / "reset" / "reset.txt", bench.vdd)


# Pump

def lock_pump(figures, reset):
    """Pump of the sampled loop from the pump bench's window figures at lock and the reset pulse."""
    charge = spur.Pump(figures["up_lock"], figures["down_lock"], reset)

    # Check the currents against the window's own mismatch, which interpolates the ratio, not the currents
    if abs(100 * charge.mismatch - figures["mismatch_lock"]) > MISMATCH_AGREEMENT_PCT:
        raise waveform.MeasureError("up %.4g A and down %.4g A at lock give %+.4f%%, the window reads %+.4f%%"
                                    % (charge.up, charge.down, 100 * charge.mismatch, figures["mismatch_lock"]))
    return charge


# Spur

def group_spurs(params, charge, label):
    """(Spur at the largest offset, static offset in s) of every k of one group, and the quantisation's largest bin."""
    excursions = [spur.excursion(p.k, SETTLE_CYCLES + spur.MODULUS * PERIODS) for p in params]
    levels = spur.mismatch_levels(params, excursions, charge, SETTLE_CYCLES, PERIODS)
    rows = []
    for p, row, offset in zip(params, levels.spur, levels.offsets):
        m = int(np.argmax(row)) + 1
        rows.append((spur.Spur(p.k, m, float(row[m - 1])), float(offset)))
    worst = spur.largest(item[0] for item in rows)
    progress("%s: largest %.2f dBc at k %d, %.3f MHz; quantisation alone reads up to %.1f dBc in an offset's bin,"
             " median %.1f dBc per bin" % (label, worst.dbc, worst.k, worst.offset_hz(params[0].f_ref) / 1e6,
                                          np.max(levels.matched), np.max(levels.floor)))
    return rows, float(np.max(levels.matched))


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    started = time.process_time()
    print("fracspur: corner %s, %g V, %g C, seed %s; calibrated at N %d, k %d;"
          " records of %d x 509 cycles (%.2f kHz bins)"
          % (corner["name"], vdd, corner["temp"], corner["seed"] or "none", N_INT, K_CAL, PERIODS,
             calibration.REFERENCE_HZ / (spur.MODULUS * PERIODS) / 1e3), flush=True)
    bench = pump.Bench(header, netlist, folder, corner)

    # Calibrate on the pump's own levels as the sequencer does
    levels = bench.levels()
    settings, lock, kvco = bench.calibrate(levels, N_INT, K_CAL)
    progress("band %d, code %d, lock %.4f V, Kvco %.1f MHz/V" % (settings["band"], settings["code"], lock, kvco / 1e6))

    # Measure pump, detector and filter at the trimmed code and lock voltage
    window = bench.window(settings, lock)
    reset = measure_reset(bench, settings, lock)
    draws = pump.check_draws(bench.records)
    values, worst_fit = blocks.measure_filter(header, netlist, folder / "filter")
    charge = lock_pump(window, reset)
    print("fracspur: lock %.4f V, pump up %.3f uA, down %.3f uA (%+.3f%%), window worst %+.3f%%, reset pulse %.0f ps,"
          " filter fit %.2f%%; %d mismatch draws alike in the pump bench's decks"
          % (lock, charge.up * 1e6, charge.down * 1e6, window["mismatch_lock"], window["mismatch_worst"],
             reset * 1e12, 100 * worst_fit, draws), flush=True)

    # Run the sampled loop for every k, one group at a time
    results = []
    matched = []
    for label, ks in GROUPS:
        # C3 leaves out the ring's control input (about 23 fF at tt). It moves the spur by 0.02 dB,
        # and its ramp run would take a sixth of the bench's CPU time.
        params = [loop.LoopParameters(icp=charge.mean, kvco=kvco, f0=TARGET_HZ, v0=lock, n=N_INT, k=k,
                                      r1=values["r1"], c1=values["c1"], c2=values["c2"], r3=values["r3"],
                                      c3=values["c3"], f_ref=calibration.REFERENCE_HZ)
                  for k in ks]
        rows, bins = group_spurs(params, charge, label)
        results.extend(rows)
        matched.append(bins)
    worst = spur.largest(item[0] for item in results)
    at_254 = [item[0] for item in results if item[0].k == 254][0]
    offset = [item[1] for item in results if item[0].k == worst.k][0]

    figures = {
        "spur_dbc": worst.dbc,
        "spur_k": worst.k,
        "spur_offset_mhz": worst.offset_hz(calibration.REFERENCE_HZ) / 1e6,
        "spur_k254_dbc": at_254.dbc,
        "pump_mismatch_pct": window["mismatch_lock"],
        "pump_mismatch_window_pct": window["mismatch_worst"],
        "pump_up_ua": charge.up * 1e6,
        "pump_down_ua": charge.down * 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "pump_code": settings["code"],
        "band": settings["band"],
        "vctrl_lock_v": lock,
        "icp_ua": charge.mean * 1e6,
        "reset_pulse_ps": reset * 1e12,
        "static_offset_ps": offset * 1e12,
        "quantisation_bin_dbc": max(matched),
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value), flush=True)
    progress("measurements and model took %.1f CPU-s in Python, ngspice apart" % (time.process_time() - started))


def run():
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasureError, fit.CalibrationError, OSError, ValueError) as error:
        print("fracspur: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        ngspice.print_cpu_time()
