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

# Detector reset pulse with both inputs together, read on the second edge pair of the charge run's
# warm-up. In a tt sample a run of its own at 5 to 20 ps steps read it 0.4 to 0.5 ps shorter.
RESET_CYCLES = 2
DETECTOR_BLOCKS = 4
MISMATCH_AGREEMENT_PCT = 0.01

# Detector and pump charge against phase error, one isolated event per error. The pump's
# tail rings for about 8 ns, so each event is followed by cycles at zero error and its
# charge is taken over all of them against the zero-error charge of the warm-up. The end
# points stay just inside the quarter period at which the pump bench's edge pairing stops.
CHARGE_ERRORS_S = tuple(value * 1e-9 for value in (-2.4, -1, -0.3, -0.1, -0.05, 0, 0.05, 0.1, 0.3, 1, 2.4))
CHARGE_WARMUP = 3
CHARGE_FOLLOWERS = 2
CHARGE_STEP_S = 200e-12
CHARGE_CPU_LIMIT_S = 300
CHARGE_SKEW_S = 2e-12
CHARGE_VECTORS = ["current", "ref", "div", "up", "dn"]

# Record of the sampled loop, whole periods of the modulus so every fractional offset has its own bin
PERIODS = spur.PERIODS
SETTLE_CYCLES = spur.SETTLE_PERIODS * spur.MODULUS


def progress(text):
    print("fracspur: %s" % text, file=sys.stderr, flush=True)


# Detector

def reset_overlap(waves, level, after):
    """Time that up and dn are both high after the first edges past AFTER, with the inputs together."""
    up = blocks.pulse_edges(waves["time"], waves["up"], level, after)
    down = blocks.pulse_edges(waves["time"], waves["dn"], level, after)
    overlap = min(up[1], down[1]) - max(up[0], down[0])
    if not 0 < overlap < 1e-9:
        raise waveform.MeasureError("up and dn overlap for %g s with the inputs together" % overlap)
    return overlap


def read_reset(path, vdd):
    """Reset pulse on the second edge pair of the charge run, which lies in its warm-up at zero error."""
    if RESET_CYCLES > CHARGE_WARMUP:
        raise waveform.MeasureError("edge pair %d lies past the warm-up of %d cycles" % (RESET_CYCLES, CHARGE_WARMUP))
    waves = ngspice.read_wrdata(path, CHARGE_VECTORS)
    return reset_overlap(waves, vdd / 2, pump.FIRST_EDGE_S + (RESET_CYCLES - 1.5) * pump.PERIOD_S)


# Charge curve

def charge_schedule(errors=CHARGE_ERRORS_S):
    """Divider offsets in s of every cycle: warm-up at zero, then each error and its followers at zero."""
    schedule = [0.0] * CHARGE_WARMUP
    for error in errors:
        schedule += [float(error)] + [0.0] * CHARGE_FOLLOWERS
    return schedule


def charge_deck(header, netlist, vdd, settings, control, schedule):
    """Detector into pump, bias and filter in the pump bench's order, v(ctrl) held at CONTROL.

    The divider rises SCHEDULE[i] after the reference in cycle i.
    """
    cycles = len(schedule)
    stop = pump.FIRST_EDGE_S + cycles * pump.PERIOD_S - 2.9e-9
    clocks = (pump.clock(vdd, cycles + 1), pump.clock(vdd, cycles + 1, list(schedule) + [schedule[-1]]))
    lines = pump.head("* detector and pump charge of isolated divider offsets", header, netlist)
    lines += pump.bench_lines(vdd, settings, DETECTOR_BLOCKS, held=control, clocks=clocks)
    lines += pump.start_lines(vdd, control, False)

    # Tighten reltol to 1e-4, because the default one has stopped on a reference edge in long runs of
    # this deck. The truncation error then places the points, and a 200 ps bound read every point of a
    # tt sample within 0.9 ps of a 20 ps bound (a 40 ps bound within 1.3 ps) in 57% of the iterations
    # of the 40 ps bound.
    lines += [".options klu method=trap reltol=1e-4", ".control", "save i(vhold) v(ref) v(div) v(up) v(dn)"]
    lines.append("tran %g %g 0 %g" % (CHARGE_STEP_S, stop, CHARGE_STEP_S))
    lines.append("wrdata charge.txt i(vhold) v(ref) v(div) v(up) v(dn)")
    lines += pump.draw_lines(DETECTOR_BLOCKS) + [".endc", ".end", ""]
    return "\n".join(lines)


def event_curve(time, current, reference, divided, vdd, schedule):
    """Charge curve of the isolated events of SCHEDULE from the held node's current.

    Each event's charge is its own cycle and its followers less the followers' share of
    the last warm-up cycle, so a zero error reads the zero-error charge. The error is
    taken at the detector's inputs.
    """
    schedule = np.asarray(schedule, dtype=float)
    events = np.arange(CHARGE_WARMUP, schedule.size, CHARGE_FOLLOWERS + 1)
    if schedule.size != CHARGE_WARMUP + events.size * (CHARGE_FOLLOWERS + 1) or np.any(np.delete(schedule, events)):
        raise waveform.MeasureError("schedule of %d cycles is not warm-up and events with zero followers"
                                    % schedule.size)
    edges, pins = pump.pin_offsets(time, reference, divided, vdd / 2, schedule.size)

    # Check the divider against the schedule, so a swapped clock or a late source fails
    skew = pins - schedule
    if np.max(np.abs(skew)) > CHARGE_SKEW_S:
        raise waveform.MeasureError("divider sits up to %.2f ps off its schedule at the detector"
                                    % (np.max(np.abs(skew)) * 1e12))
    charges = pump.cycle_charges(time, current, edges)
    baseline = charges[CHARGE_WARMUP - 1]
    totals = [np.sum(charges[index:index + CHARGE_FOLLOWERS + 1]) - CHARGE_FOLLOWERS * baseline for index in events]
    try:
        return spur.ChargeCurve(pins[events], np.array(totals))
    except ValueError as error:
        raise waveform.MeasureError(str(error))


def read_charge(path, vdd, schedule):
    waves = ngspice.read_wrdata(path, CHARGE_VECTORS)
    return event_curve(waves["time"], waves["current"], waves["ref"], waves["div"], vdd, schedule)


def measure_charge(bench, settings, control, errors=CHARGE_ERRORS_S):
    schedule = charge_schedule(errors)
    deck = charge_deck(bench.header, bench.netlist, bench.vdd, settings, control, schedule)
    bench.run(deck, "charge", CHARGE_CPU_LIMIT_S)
    return read_charge(bench.folder / "charge" / "charge.txt", bench.vdd, schedule)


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

def spurs(params, curve):
    """(Spur at the largest offset, static offset in s) of every k of PARAMS, and the quantisation's levels.

    Every k runs in one sampled loop, because the loop's cost is its count of cycles more than
    its count of rows.
    """
    excursions = [spur.excursion(p.k, SETTLE_CYCLES + spur.MODULUS * PERIODS) for p in params]
    levels = spur.mismatch_levels(params, excursions, curve, SETTLE_CYCLES, PERIODS)
    rows = []
    for p, row, offset in zip(params, levels.spur, levels.offsets):
        m = int(np.argmax(row)) + 1
        rows.append((spur.Spur(p.k, m, float(row[m - 1])), float(offset)))
    return rows, np.max(levels.matched, axis=1), levels.floor


def group_summary(label, rows, matched, floor, f_ref):
    """Print the largest spur of one group and its quantisation levels."""
    worst = spur.largest(item[0] for item in rows)
    progress("%s: largest %.2f dBc at k %d, %.3f MHz; quantisation alone reads up to %.1f dBc in an offset's bin,"
             " median %.1f dBc per bin" % (label, worst.dbc, worst.k, worst.offset_hz(f_ref) / 1e6,
                                          np.max(matched), np.max(floor)))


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
    curve = measure_charge(bench, settings, lock)
    reset = read_reset(bench.folder / "charge" / "charge.txt", vdd)
    draws = pump.check_draws(bench.records)
    values, worst_fit = blocks.measure_filter(header, netlist, folder / "filter")
    charge = lock_pump(window, reset)
    print("fracspur: lock %.4f V, pump up %.3f uA, down %.3f uA (%+.3f%%), window worst %+.3f%%, reset pulse %.0f ps,"
          " filter fit %.2f%%; %d mismatch draws alike in the pump bench's decks"
          % (lock, charge.up * 1e6, charge.down * 1e6, window["mismatch_lock"], window["mismatch_worst"],
             reset * 1e12, 100 * worst_fit, draws), flush=True)
    print("fracspur: charge curve, late slope %.3f uA, early %.3f uA (%+.3f%%), step %.2f ps at zero"
          % (curve.late_line[0] * 1e6, curve.early_line[0] * 1e6, 100 * curve.slope_difference, curve.step * 1e12),
          flush=True)
    for error, value in zip(curve.errors, curve.charges):
        print("  e %+9.2f ps  Q %+9.4f fC  Q/I - e %+7.2f ps" % (error * 1e12, value * 1e15,
                                                              (value / curve.mean - error) * 1e12), flush=True)

    # Run the sampled loop for every k, then sum up each group
    # C3 leaves out the ring's control input (about 23 fF at tt). It moves the spur by 0.02 dB,
    # and its ramp run would cost about 5 CPU-s more.
    ks = [k for _, group in GROUPS for k in group]
    params = [loop.LoopParameters(icp=curve.mean, kvco=kvco, f0=TARGET_HZ, v0=lock, n=N_INT, k=k,
                                  r1=values["r1"], c1=values["c1"], c2=values["c2"], r3=values["r3"],
                                  c3=values["c3"], f_ref=calibration.REFERENCE_HZ)
              for k in ks]
    results, matched, floor = spurs(params, curve)
    first = 0
    for label, group in GROUPS:
        part = slice(first, first + len(group))
        group_summary(label, results[part], matched[part], floor[part], calibration.REFERENCE_HZ)
        first += len(group)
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
        "icp_ua": curve.mean * 1e6,
        "charge_step_ps": curve.step * 1e12,
        "charge_slope_difference_pct": 100 * curve.slope_difference,
        "reset_pulse_ps": reset * 1e12,
        "static_offset_ps": offset * 1e12,
        "quantisation_bin_dbc": float(np.max(matched)),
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
