# Closed-loop transistor bench
import dataclasses
import itertools
import math
import re
from pathlib import Path

import numpy as np

from txpll import calibration, cosim, measure, ngspice
from txpll.model import fit
from txpll.model import loop as model

ROOT = ngspice.ROOT
REFERENCE_HZ = 100e6
N_INT = 8
K_FRAC = 254
PHASE_ERROR_S = 1e-9
REF_EDGE_S = 50e-12

# Apply the phase step alone, with every filter node at lock. A 50 mV preset took 1.0 to 1.7 us
# to settle at the three corners, the phase step 0.15 us.
PRESET_OFFSET_V = 0.0

# Take 30 steps a ring cycle. Against 50 this cuts the Newton iterations of the settling run
# by 26% at tt and 19% at ff_cold, and slows the ring by about 0.25%, which the calibration
# at the same step takes up. At 25 steps ff_cold needed more iterations than at 50.
STEPS_PER_CYCLE = 30
SOLVER_OPTIONS = "klu method=trap reltol=4e-3 chgtol=1e-13"

# Solve the settling run's operating point by gmin stepping alone, in steps of 1.5. Each of its
# iterations loads about 185 held nodes, which costs 7 times a transient iteration, and with the
# default steps plain Newton and dynamic gmin stepping both failed before true gmin stepping
# (2383 iterations at ff_cold, 260 with these options, the same node voltages).
HELD_OPERATING_POINT = ".options noopiter gminfactor=1.5"
UNIT_CURRENT_A = 1.25e-6

# The modulator reads 9 while in reset, up to the first falling edge of the reference
RESET_RATIO = 9

# cal[1:0] codes of the pump's calibration levels
CAL_LEVELS = {1: 0.60, 2: 0.80, 3: 1.00}
CENTRE_CAL = 2

# Take a band's search count from the block bench's band table, scaled to the core at one band,
# only where the count holds over this fraction of frequency. The core ran 0.16% to 0.23% below
# the table in four bands at ff_cold, mostly from its coarser time step.
TABLE_MARGIN = 3e-3

# Without a core run at cal 2 its held level is taken as the mean of cal 1 and cal 3 within this
# margin. At ff_cold the mean fell 0.7 mV below the level held.
CENTRE_LEVEL_MARGIN_V = 10e-3

# Run cal 1 and cal 3 ahead of any band search count only where the band table, unscaled, settles
# the search within this fraction of frequency. The core ran 0.84% below the table at tt and 0.2%
# at ff_cold.
RAW_TABLE_MARGIN = 1.5e-2

# DC aid on every node, which leaks at most vdd / RSHUNT_OHM from each
RSHUNT_OHM = 1e9
FILTER_NODES = 3

# calibration runs
CAL_STOP_S = 50e-9
CAL_MEASURE_S = 30e-9
CAL_CPU_LIMIT_S = 320

# divider state, first divider edge and the settling run
# Detector nodes in its reset state (both flip-flops cleared, up and down idle), as (net, high)
DETECTOR_RESET = [("u_y", True), ("u_t", False), ("d_y", True), ("d_t", False), ("rst", False), ("rstb", True)]
DIVIDER_NETS = ["c1", "c2", "mod1", "mod2", "m0", "p0", "pb0", "p1", "pb1", "p2", "pb2", "p3"]
DIVIDER_CELLS = [("xc0", "txpll_div23"), ("xc1", "txpll_div23"), ("xc2", "txpll_div_last"), ("xreg", "txpll_div_reg")]
STATE_S = 70e-9
STATE_DELAY_S = 1e-9
STATE_CPU_LIMIT_S = 400
EARLIEST_DIVIDER_S = 5e-9

# Stop where the settling response still holds FINAL_CYCLES + WINDOW_CYCLES reference cycles, and
# the lock and drift windows lie at least 1 us past a settling time of up to 0.25 us
STOP_S = 1.25e-6
LOOP_CPU_LIMIT_S = 5600

# settling and lock windows, in reference cycles
WINDOW_CYCLES = 20
FINAL_CYCLES = 100
SETTLE_PHASE_S = 50e-12
SETTLE_VC1_V = 1e-3
SUPPLY_WINDOW_S = 1e-6
DRIFT_WINDOW_S = 0.5e-6

# model comparison, on the 20-cycle mean of the ring frequency and on the output phase
SETTLE_FREQUENCY_HZ = 0.5e6
RESPONSE_CYCLES = 50

LOOP_VECTORS = ["ref", "div", "vc1", "vctrl", "clk", "ivdd"]
LOOP_PROBES = ["v(ref)", "v(div_clk)", "v(xcore.vc1)", "v(xcore.vctrl)", "v(clk_out)", "i(vdd)"]
COSIM_FAULT = re.compile(r"unable to open input file|mismatched xspice/co-simulator", re.IGNORECASE)
TRANSIENT_COUNTS = re.compile(r"^Transient iterations = (\d+).*^Accepted timepoints = (\d+)", re.MULTILINE | re.DOTALL)


class LoopError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def target_frequency(n, k):
    return REFERENCE_HZ * (n + k / calibration.MODULUS)


def dc_aid(vdd, icp):
    """Options line of the DC aid and the largest leakage it adds, as (line, amps per node, static phase s)."""
    leak = vdd / RSHUNT_OHM
    static_phase = FILTER_NODES * leak / icp / REFERENCE_HZ
    return ".options rshunt=%g" % RSHUNT_OHM, leak, static_phase


def detector_reset(vdd):
    return ["v(xcore.xpfd.%s)=%g" % (net, vdd if high else 0.0) for net, high in DETECTOR_RESET]


def core_deck(header, netlist, folder, vdd, settings, stop, first_edge, preset, probes, state=None):
    """Whole-core deck with static codes, the modulator through d_cosim and the reference through 50 ohm.

    SETTINGS holds band, code and cal. FIRST_EDGE is the reference's first rising
    edge and PRESET the voltage on every filter node at the start. STATE maps
    nodes to the voltages they hold at the operating point.
    """
    period = 1.0 / REFERENCE_HZ
    step = 1.0 / target_frequency(N_INT, K_FRAC) / STEPS_PER_CYCLE
    aid, _, _ = dc_aid(vdd, max(settings["code"], 1) * UNIT_CURRENT_A)
    lines = ngspice.deck_head("* trueprime-txpll closed loop", header, netlist)
    lines.append(".include %s" % (ROOT / "spice" / "txpll_core.spice"))
    lines += ["vdd vdd 0 %g" % vdd, "vss vss 0 0", "ven en 0 %g" % vdd]

    # reference through 50 ohm with 50 ps edges
    lines.append("vrefclk refclk 0 pulse(0 %g %g %g %g %g %g)"
                 % (vdd, first_edge, REF_EDGE_S, REF_EDGE_S, period / 2 - REF_EDGE_S, period))
    lines.append("rref refclk ref 50")

    # static codes from the register block
    codes = {"band": bits(settings["band"], 3), "icp": bits(settings["code"], calibration.CODE_BITS),
             "cal": bits(settings["cal"], 2)}
    for group, values in codes.items():
        for index, level in enumerate(values):
            lines.append("v%s%d %s%d 0 %g" % (group, index, group, index, level * vdd))

    # modulator on the reference, ratio bits through kit buffers
    ratio_nodes = ["mash%d" % bit for bit in (3, 2, 1, 0)]
    lines.extend(cosim.modulator(folder, N_INT, K_FRAC, "ref", ratio_nodes, vdd=vdd))
    for index in range(4):
        lines.append("xratio%d mash%d vss vss vdd vdd r%d sky130_fd_sc_hd__buf_2" % (index, index, index))

    lines.append("xcore vdd vss ref en band0 band1 band2 %s cal0 cal1"
                 " r0 r1 r2 r3 clk_out pre_clk div_clk txpll_core" % calibration.CODE_PINS)
    lines.append("cser clk_out vss 50f")
    lines.append("ccount pre_clk vss 5f")
    lines.append(".ic v(xcore.vcp)=%.4f v(xcore.vc1)=%.4f v(xcore.vctrl)=%.4f" % (preset, preset, preset))

    # Start the ring off its metastable point, which it would leave only on numerical noise
    if not (state and "xcore.xvco.n1" in state):
        lines.append(".ic v(xcore.xvco.n1)=0")

    # Clear the detector, whose dynamic flip-flops have more than one operating point. Left free,
    # it came up at ff_cold with up asserted and pumped v(ctrl) 110 mV before the first reference edge.
    lines.append(".ic %s" % " ".join(detector_reset(vdd)))
    if state:
        lines.append(".ic %s" % " ".join("v(%s)=%.4f" % item for item in sorted(state.items())))

    # Shunt every node to ground through 1 Gohm, because the TSPC cells and the detector's
    # dynamic nodes have no static path. Without it the operating point at ss_hot is found only
    # by the transient operating point, and with 10 Gohm not within two CPU-minutes.
    lines.append(aid)
    lines.append(".save %s" % " ".join(probes))

    # Loosen reltol and chgtol to fit the run in its CPU budget. Against reltol 1e-3 and the
    # default chgtol this cut 200 ns of loop from 103 to 55 CPU-s and moved divider edges by under 25 ps.
    lines.append(".options %s" % SOLVER_OPTIONS)
    if state:
        lines.append(HELD_OPERATING_POINT)
    lines.append(".tran %g %g 0 %g" % (step, stop, step))
    lines.append(".control\nrun\nrusage all\nwrdata core.txt %s\n.endc\n.end\n" % " ".join(probes))
    return "\n".join(lines)


def run_core(header, netlist, folder, name, vdd, settings, stop, first_edge, preset, probes, cpu_limit_s,
             state=None):
    folder = Path(folder) / name
    deck = core_deck(header, netlist, folder, vdd, settings, stop, first_edge, preset, probes, state)
    log = ngspice.run(deck, folder, name, cpu_limit_s=cpu_limit_s)

    # Refuse a run without the modulator. ngspice lower-cases the model line, so a folder
    # with capitals loses the compiled modulator, and d_cosim only warns.
    missing = [line for line in log.splitlines() if COSIM_FAULT.search(line)]
    if missing:
        raise LoopError("%s: modulator not running: %s" % (name, "; ".join(missing[:3])))

    # Report Newton iterations and time points, which unlike CPU time do not depend on the host's load
    counts = TRANSIENT_COUNTS.search(log)
    if counts:
        iterations, points = (int(value) for value in counts.groups())
        print("%s: %d time points, %d Newton iterations, %.2f a point"
              % (name, points, iterations, iterations / max(points, 1)), flush=True)
    return ngspice.read_wrdata(folder / "core.txt", probes)


def core_frequency(header, netlist, folder, vdd, band, cal, cpu_limit_s):
    """Ring frequency of the whole core with both filter nodes held by the pump's calibration level."""
    level = CAL_LEVELS[cal]
    settings = {"band": band, "code": 32, "cal": cal}
    name = "band%d_cal%d" % (band, cal)
    waves = run_core(header, netlist, folder, name, vdd, settings, CAL_STOP_S, 2e-9, level,
                     ["v(clk_out)", "v(xcore.vctrl)"], cpu_limit_s)
    time = waves["time"]
    frequency = measure.frequency(time, waves["v(clk_out)"], vdd / 2, start=CAL_MEASURE_S)
    held = measure.window_mean(time, waves["v(xcore.vctrl)"], CAL_MEASURE_S, time[-1])
    print("band %d, cal %d: v(ctrl) %.4f V, %.2f MHz" % (band, cal, held, frequency / 1e6), flush=True)
    return frequency, held


def locked_control(controls, frequencies, target):
    """Control voltage at which the ring reaches TARGET, on the parabola through three points."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size != 3 or frequencies.size != 3:
        raise measure.MeasureError("need three control points, got %d" % controls.size)
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("control points must be finite")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("ring frequency does not rise with control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasureError("target %.2f MHz lies outside %.2f..%.2f MHz"
                                   % (target / 1e6, frequencies[0] / 1e6, frequencies[-1] / 1e6))
    curve = np.polyfit(controls, frequencies, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and controls[0] - 1e-9 <= root.real <= controls[-1] + 1e-9]
    if len(inside) != 1:
        raise measure.MeasureError("no single control voltage reaches %.2f MHz" % (target / 1e6))
    voltage = inside[0]
    slope = np.polyval(np.polyder(curve), voltage)
    return float(voltage), float(slope)


def table_counts(table, band, frequency, level):
    """Lowest and highest search count of every band from TABLE, scaled to the core's FREQUENCY at BAND.

    TABLE is the block data whose band table gives each band's ring frequency
    against v(ctrl). LEVEL is the v(ctrl) the core held when it ran at FREQUENCY.
    """
    scale = frequency / float(fit.tuning(table, band)(level))
    bounds = {}
    for other in range(calibration.BANDS):
        estimate = float(fit.tuning(table, other)(level)) * scale
        bounds[other] = tuple(calibration.edge_count(estimate * (1.0 + sign * TABLE_MARGIN), calibration.SEARCH_CYCLES)
                              for sign in (-1, 1))
    return bounds


def search_outcomes(bounds, known, n, k):
    """Every band the search can keep with the counts in KNOWN and each other count anywhere in its BOUNDS."""
    open_bands = [band for band in sorted(bounds) if band not in known and bounds[band][0] != bounds[band][1]]
    outcomes = set()
    for choice in itertools.product(*(range(bounds[band][0], bounds[band][1] + 1) for band in open_bands)):
        values = dict(zip(open_bands, choice))

        def count(band):
            return known.get(band, values.get(band, bounds[band][0]))

        outcomes.add(calibration.band_search(count, n, k)[0])
    return outcomes


def search_core(count, table, first, n, k):
    """Band search with the core counted at FIRST and at whichever band the table cannot settle.

    COUNT(band) runs the core at 0.80 V and returns (count, frequency, held
    v(ctrl)). Without a TABLE every band the search visits is counted on the
    core. Returns the band and a line that describes the counts.
    """
    target = calibration.target_count(n, k) / calibration.MODULUS
    if table is None:
        band, counted = calibration.band_search(lambda trial: count(trial)[0], n, k)
        return band, "counts %s against %.2f" % (", ".join("%d:%d" % pair for pair in counted), target)

    # count the table's own choice on the core, then any band the search could still turn on
    measured, frequency, held = count(first)
    known = {first: measured}
    bounds = table_counts(table, first, frequency, held)
    for _ in range(calibration.BANDS):
        outcomes = search_outcomes(bounds, known, n, k)
        if len(outcomes) > 1:
            break
        band = outcomes.pop()
        if band in known:
            words = [("%d:%d core" % (trial, known[trial])) if trial in known
                     else ("%d:%s table" % (trial, "-".join(map(str, sorted(set(bounds[trial]))))))
                     for trial in range(calibration.BANDS)]
            return band, "counts %s against %.2f" % (", ".join(words), target)
        known[band] = count(band)[0]

    # fall back to the core's own search where the table leaves the choice open
    print("the band table leaves the search open: counting every band it visits on the core", flush=True)
    return search_core(count, None, first, n, k)


def level_bounds(table, level, scale, margin):
    """Lowest and highest search count of every band at LEVEL within CENTRE_LEVEL_MARGIN_V, from TABLE times SCALE within MARGIN."""
    bounds = {}
    for band in range(calibration.BANDS):
        tuning = fit.tuning(table, band)
        lowest = float(tuning(level - CENTRE_LEVEL_MARGIN_V)) * scale * (1.0 - margin)
        highest = float(tuning(level + CENTRE_LEVEL_MARGIN_V)) * scale * (1.0 + margin)
        bounds[band] = tuple(calibration.edge_count(value, calibration.SEARCH_CYCLES) for value in (lowest, highest))
    return bounds


def centre_bounds(table, band, low, high):
    """Lowest and highest search count of every band at the cal 2 level, from the core's runs at BAND at cal 1 and cal 3.

    LOW and HIGH are (frequency, held v(ctrl)) of those runs. The cal 2 level
    is taken as their mean, and the table is scaled to the core by the mean
    of its ratios at the two levels.
    """
    (f_low, v_low), (f_high, v_high) = low, high
    if not (v_low < v_high and 0 < f_low < f_high):
        raise measure.MeasureError("cal 1 and cal 3 runs out of order: %r, %r" % (low, high))
    curve = fit.tuning(table, band)
    scale = (f_low / float(curve(v_low)) + f_high / float(curve(v_high))) / 2
    return level_bounds(table, (v_low + v_high) / 2, scale, TABLE_MARGIN)


def table_control(table, band, low, high, target):
    """Control voltage at TARGET and the slope there, on the band table's curve scaled to the core's runs at cal 1 and cal 3.

    The scale runs linearly in v(ctrl) from one run to the other, so the curve
    passes through both.
    """
    (f_low, v_low), (f_high, v_high) = low, high
    if not v_low < v_high:
        raise measure.MeasureError("cal 1 level %.4f V is not below cal 3 level %.4f V" % (v_low, v_high))
    if not f_low <= target <= f_high:
        raise measure.MeasureError("target %.2f MHz lies outside %.2f..%.2f MHz"
                                   % (target / 1e6, f_low / 1e6, f_high / 1e6))
    curve = fit.tuning(table, band)
    voltages = np.linspace(v_low, v_high, 401)
    scale = np.interp(voltages, [v_low, v_high], [f_low / float(curve(v_low)), f_high / float(curve(v_high))])
    estimate = curve(voltages) * scale
    if np.any(np.diff(estimate) <= 0):
        raise measure.MeasureError("scaled band %d does not rise with control voltage" % band)
    voltage = float(np.interp(target, estimate, voltages))
    return voltage, float(np.interp(voltage, voltages, np.gradient(estimate, voltages)))


def calibrate(header, netlist, folder, vdd, n, k, cpu_limit_s, table=None):
    """Band, pump code and a first lock voltage of the whole core, found as the controller does.

    TABLE is the block data of the same corner. Where its band table alone
    settles the search within RAW_TABLE_MARGIN, the core runs the table's band
    at cal 1 and cal 3 first, and the table scaled to those runs gives every
    search count at cal 2 where it decides the search within TABLE_MARGIN and
    CENTRE_LEVEL_MARGIN_V. Otherwise the table gives the counts of the bands
    the core does not run.
    """
    target = target_frequency(n, k)
    runs = {}

    # Run a band and level once, because the search may return to a band already counted
    def level(band, cal):
        if (band, cal) not in runs:
            runs[band, cal] = core_frequency(header, netlist, folder, vdd, band, cal, cpu_limit_s)
        return runs[band, cal]

    def count(band):
        frequency, held = level(band, CENTRE_CAL)
        return calibration.edge_count(frequency, calibration.SEARCH_CYCLES), frequency, held

    # search the band at 0.80 V, from the table's band at 0.60 and 1.00 V where that decides it
    band, first = None, None
    if table is not None:
        first = fit.search(table, n, k)
        unscaled = level_bounds(table, CAL_LEVELS[CENTRE_CAL], 1.0, RAW_TABLE_MARGIN)
        if search_outcomes(unscaled, {}, n, k) == {first}:
            bounds = centre_bounds(table, first, level(first, 1), level(first, 3))
            if search_outcomes(bounds, {}, n, k) == {first}:
                band = first
                counts = "counts %s from the table at band %d's cal 1 and cal 3 runs, against %.2f" % (
                    ", ".join("%d:%s" % (trial, "-".join(map(str, sorted(set(bounds[trial])))))
                              for trial in range(calibration.BANDS)),
                    first, calibration.target_count(n, k) / calibration.MODULUS)
    if band is None:
        band, counts = search_core(count, table, first, n, k)
    print("band search %s: band %d" % (counts, band), flush=True)

    # measure the band at 0.60 and 1.00 V for the trim
    low, high = level(band, 1), level(band, 3)
    delta = (calibration.edge_count(high[0], calibration.TRIM_CYCLES)
             - calibration.edge_count(low[0], calibration.TRIM_CYCLES))
    code = calibration.trim_code(delta, n, k)
    if code is None:
        raise LoopError("trim fails: count difference %d gives no code in %d..%d"
                        % (delta, *calibration.CODE_RANGE))

    # first lock voltage and gain, on the parabola where the core ran cal 2 and on the scaled table otherwise
    if (band, CENTRE_CAL) in runs:
        points = [low, runs[band, CENTRE_CAL], high]
        estimate, slope = locked_control([point[1] for point in points], [point[0] for point in points], target)
    else:
        estimate, slope = table_control(table, band, low, high, target)
    return {"band": band, "code": code, "delta": delta, "vctrl_estimate_v": estimate, "kvco_hz_per_v": slope,
            "secant_hz_per_v": (high[0] - low[0]) / (high[1] - low[1])}


def phase_errors(time, reference, divided, level, start, strict=True):
    """Divider edge minus nearest reference edge, for each reference edge after START.

    Only reference edges with a divider edge on each side are taken, so a
    divider edge that falls after the stop does not read as a whole period
    early. STRICT refuses a window in which the two edge counts differ, which
    is a cycle slip.
    """
    ref_edges = measure.crossings(time, reference, level, "rise")
    div_edges = measure.crossings(time, divided, level, "rise")
    if div_edges.size < 10:
        raise measure.MeasureError("%d divider edges" % div_edges.size)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges > div_edges[0]) & (ref_edges < div_edges[-1])]
    if ref_edges.size < 10:
        raise measure.MeasureError("too few reference edges after %g s" % start)
    inside = div_edges[(div_edges >= ref_edges[0] - 5e-9) & (div_edges < ref_edges[-1] + 5e-9)]
    if strict and abs(inside.size - ref_edges.size) > 1:
        raise measure.MeasureError("%d divider edges against %d reference edges: the loop slips"
                                   % (inside.size, ref_edges.size))
    return model.phase_errors(ref_edges, div_edges)


def ring_cycles(time, wave, level, instants):
    """Ring cycles counted from its first rising edge, interpolated at INSTANTS."""
    edges = measure.crossings(time, wave, level, "rise")
    instants = np.asarray(instants, dtype=float)
    if edges.size < 2 or instants.size < 2:
        raise measure.MeasureError("too few ring edges or instants")
    if instants[0] < edges[0] or instants[-1] > edges[-1]:
        raise measure.MeasureError("instants %g..%g s lie outside the ring's edges" % (instants[0], instants[-1]))
    return np.interp(instants, edges, np.arange(edges.size, dtype=float))


def output_phase(cycles, ratio, period):
    """Ring phase against the exact ratio at each reference edge, in seconds, positive when the ring lags.

    This is the detector's phase error with the modulator's own accumulated
    excursion taken out, so divider late reads positive as in the detector.
    """
    cycles = np.asarray(cycles, dtype=float)
    if cycles.ndim != 1 or cycles.size < 2 or not np.all(np.isfinite(cycles)):
        raise measure.MeasureError("ring cycles must be a finite 1-D array")
    index = np.arange(cycles.size)
    return (index * ratio - (cycles - cycles[0])) * period / ratio


def cycle_frequency(cycles, period):
    """Mean ring frequency over each reference cycle."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.ndim != 1 or cycles.size < 2 or not np.all(np.isfinite(cycles)):
        raise measure.MeasureError("ring cycles must be a finite 1-D array")
    return np.diff(cycles) / period


def window_means(values, window=WINDOW_CYCLES):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < window or not np.all(np.isfinite(values)):
        raise measure.MeasureError("need %d finite samples, got %s" % (window, values.shape))
    return np.convolve(values, np.ones(window) / window, mode="valid")


def settle_index(values, tolerance, window=WINDOW_CYCLES, final=FINAL_CYCLES):
    """First sample after which the WINDOW-sample means stay within TOLERANCE of the mean of the last FINAL.

    Returns None while the last window is still outside.
    """
    values = np.asarray(values, dtype=float)
    if values.size < final:
        raise measure.MeasureError("%d samples, need %d" % (values.size, final))
    means = window_means(values, window)
    settled = values[-final:].mean()
    outside = np.nonzero(np.abs(means - settled) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == means.size - 1:
        return None
    return int(outside[-1] + 1)


def settle_figures(ref_edges, phase, vc1, stop):
    """Settling time of the windowed output phase and v(vc1), and the margin to the stop."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not (ref_edges.size == len(phase) == len(vc1)):
        raise measure.MeasureError("edges, phase and v(vc1) differ in length")
    indices = [settle_index(phase, SETTLE_PHASE_S), settle_index(vc1, SETTLE_VC1_V)]
    if None in indices:
        settle = stop
    else:
        settle = ref_edges[max(indices)] - ref_edges[0]
    return {"settle_us": settle * 1e6, "settle_margin_us": (stop - ref_edges[0] - settle) * 1e6}


def lock_figures(waves, vdd):
    """Lock, drift and power figures over the end of the run."""
    for name in ("time", "ref", "div", "vctrl", "ivdd"):
        if not np.all(np.isfinite(waves[name])):
            raise measure.MeasureError("%s holds NaN or infinity" % name)
    time = waves["time"]
    stop = time[-1]
    window = FINAL_CYCLES / REFERENCE_HZ
    errors = phase_errors(time, waves["ref"], waves["div"], vdd / 2, stop - window)
    late = measure.window_mean(time, waves["vctrl"], stop - DRIFT_WINDOW_S, stop)
    early = measure.window_mean(time, waves["vctrl"], stop - 2 * DRIFT_WINDOW_S, stop - DRIFT_WINDOW_S)
    supply = measure.window_mean(time, waves["ivdd"], stop - SUPPLY_WINDOW_S, stop)
    return {
        "phase_error_max_ns": float(np.max(np.abs(errors - errors.mean()))) * 1e9,
        "phase_error_mean_ns": float(errors.mean()) * 1e9,
        "vctrl_drift_mv": abs(late - early) * 1e3,
        "vctrl_final_v": late,
        "power_mw": -supply * vdd * 1e3,
    }


def step_response(waves, vdd, first_edge, ratio):
    """Per reference cycle from the first reference edge: edges, output phase, ring frequency and v(vc1)."""
    time = waves["time"]
    for name in LOOP_VECTORS:
        if not np.all(np.isfinite(waves[name])):
            raise measure.MeasureError("%s holds NaN or infinity" % name)
    ref_edges = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges >= first_edge - 1e-10]
    ring_edges = measure.crossings(time, waves["clk"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges <= ring_edges[-1]]
    if ref_edges.size < FINAL_CYCLES + WINDOW_CYCLES:
        raise measure.MeasureError("%d reference cycles, need %d" % (ref_edges.size, FINAL_CYCLES + WINDOW_CYCLES))
    phase_errors(time, waves["ref"], waves["div"], vdd / 2, ref_edges[0])
    cycles = ring_cycles(time, waves["clk"], vdd / 2, ref_edges)
    period = 1.0 / REFERENCE_HZ
    return {
        "ref_edges": ref_edges,
        "phase": output_phase(cycles, ratio, period),
        "frequency": cycle_frequency(cycles, period),
        "vc1": np.interp(ref_edges, time, waves["vc1"]),
    }


def response_figures(frequency, target, period=1.0 / REFERENCE_HZ):
    """Settling time (s) and signed peak deviation (Hz) of the windowed ring frequency."""
    frequency = np.asarray(frequency, dtype=float)
    time = np.arange(frequency.size) * period
    try:
        settling = model.settling_time(time, frequency, target, SETTLE_FREQUENCY_HZ, WINDOW_CYCLES)
    except ValueError as error:
        raise measure.MeasureError(str(error))
    return settling, model.peak_deviation(frequency, target, WINDOW_CYCLES)


def model_error(transistor, modelled):
    """Larger relative error of settling time and peak deviation, in percent of the transistors' own."""
    errors = []
    for (ours, theirs) in zip(transistor, modelled):
        if not (math.isfinite(ours) and math.isfinite(theirs)) or ours == 0:
            raise measure.MeasureError("cannot compare %r with %r" % (ours, theirs))
        errors.append(abs(theirs - ours) / abs(ours) * 100.0)
    return max(errors)


def model_phase(frequency, ratio, period=1.0 / REFERENCE_HZ):
    """Output phase of a modelled run at each reference edge, as the bench reads it from the ring."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError("modelled frequency must be a finite 1-D array")
    return output_phase(np.concatenate(([0.0], np.cumsum(frequency * period))), ratio, period)


def trajectory_error(transistor, modelled):
    """RMS difference of the windowed output phase over RESPONSE_CYCLES windows, in percent of the transistors' own.

    The 20-cycle window keeps the loop's settling and ringing and drops the
    timing of single cycles, which the model does not claim: the ring's
    control path lags v(ctrl) by a few nanoseconds that the sampled model
    leaves out.
    """
    try:
        return model.trajectory_error(window_means(transistor), window_means(modelled), RESPONSE_CYCLES,
                                      FINAL_CYCLES - WINDOW_CYCLES + 1)
    except ValueError as error:
        raise measure.MeasureError(str(error))


def plan_parameters(found, n, k):
    """Loop parameters from what the core runs measured and the plan's filter."""
    return model.LoopParameters(icp=found["code"] * UNIT_CURRENT_A, kvco=found["kvco_hz_per_v"],
                                f0=target_frequency(n, k), v0=found["vctrl_lock_v"], n=n, k=k)


def cell_nodes(cell):
    """Internal nets of a leaf cell's netlist, supplies and ports left out."""
    path = ngspice.ROOT / "build" / "netlist" / ("%s.spice" % cell)
    if not path.is_file():
        raise LoopError("missing netlist %s" % path)
    ports, nets = None, []
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif ports is not None and words[0][0] in "XxCcRr":
            body = [word for word in words[1:] if "=" not in word]
            for net in (body[:-1] if words[0][0] in "Xx" else body[:2]):
                if net not in ports and net not in nets and net not in ("vdd", "vss"):
                    nets.append(net)
    if ports is None:
        raise LoopError("no subcircuit in %s" % path)
    return nets


def divider_nodes():
    nodes = ["xcore.xdiv.%s" % net for net in DIVIDER_NETS]
    for instance, cell in DIVIDER_CELLS:
        nodes += ["xcore.xdiv.%s.%s" % (instance, net) for net in cell_nodes(cell)]
    return nodes


def running_nodes():
    """Nodes of the divider, the ring and its regulator, whose running state the settling run starts from."""
    return (divider_nodes() + ["xcore.vreg", "xcore.vco_out"]
            + ["xcore.xreg.%s" % net for net in cell_nodes("txpll_reg")]
            + ["xcore.xvco.%s" % net for net in cell_nodes("txpll_vco")])


def start_state(header, netlist, folder, vdd, settings, preset):
    """Running state, first divider edge, ring frequency and held v(ctrl) from one run at PRESET with the pump off.

    Out of the operating point the ring is stopped, its regulator unloaded and
    the divider's register and chain in an arbitrary state. The ring then runs
    up to 5% fast and 0.2% slow for some tens of nanoseconds while the
    regulator settles, and the divider runs its first cycles at a wrong ratio.
    The state returned holds every node of the ring, its regulator and the
    divider just after an edge of the divider's steady reset-ratio cycle, so
    the settling run starts in the cycle the model assumes with the ring and
    its supply already running, and its first divider edge falls where the
    next edge fell here. The reference stays low, so the detector holds down
    from the first divider edge, and the pump runs at code 0 to leave the
    filter where it was preset.
    """
    nodes = running_nodes()
    probes = ["v(div_clk)", "v(clk_out)", "v(xcore.vctrl)"] + ["v(%s)" % node for node in nodes]
    waves = run_core(header, netlist, folder, "state", vdd, dict(settings, code=0), STATE_S, 1e-6, preset, probes,
                     cpu_limit_s=STATE_CPU_LIMIT_S)
    time = waves["time"]
    frequency = measure.frequency(time, waves["v(clk_out)"], vdd / 2, start=CAL_MEASURE_S)
    held = measure.window_mean(time, waves["v(xcore.vctrl)"], CAL_MEASURE_S, time[-1])
    edges = measure.crossings(time, waves["v(div_clk)"], vdd / 2, "rise")
    ring = measure.crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    edges = edges[(edges > ring[0]) & (edges < ring[-1])]
    if edges.size < 3:
        raise measure.MeasureError("%d divider edges in %g s" % (edges.size, STATE_S))
    counts = np.round(np.diff(np.interp(edges, ring, np.arange(ring.size)))).astype(int)
    print("divider from its operating point: %s ring cycles a period" % ", ".join(map(str, counts)), flush=True)
    steady = [index + 2 for index in range(counts.size - 2)
              if counts[index] == counts[index + 1] == RESET_RATIO]
    if not steady:
        raise measure.MeasureError("the divider never runs two cycles at the reset ratio and one more")
    instant = edges[steady[0]] + STATE_DELAY_S
    state = {node: float(np.interp(instant, time, waves["v(%s)" % node])) for node in nodes}
    return state, float(edges[steady[0] + 1] - instant), frequency, held


def refined_lock(held, frequency, target, slope):
    """Control voltage at TARGET, one Newton step from the ring's FREQUENCY at HELD volts."""
    for name, value in (("held", held), ("frequency", frequency), ("slope", slope)):
        if not math.isfinite(value):
            raise measure.MeasureError("%s %r is not finite" % (name, value))
    if slope <= 0 or frequency <= 0:
        raise measure.MeasureError("ring at %.2f MHz with a gain of %.0f MHz/V" % (frequency / 1e6, slope / 1e6))
    return held + (target - frequency) / slope


def main_with_model(header, netlist, folder, corner, blocks, fitted):
    folder = Path(folder)
    started = ngspice.cpu_seconds()
    vdd = corner["vdd"]
    n, k = N_INT, K_FRAC
    target = target_frequency(n, k)
    print("loop bench at %s: N = %d, k = %d, target %.3f MHz" % (corner["name"], n, k, target / 1e6), flush=True)

    # find band, trim and a first lock voltage on the whole core
    found = calibrate(header, netlist, folder / "calibration", vdd, n, k, cpu_limit_s=CAL_CPU_LIMIT_S, table=blocks)
    code = found["code"]
    _, leak, static_phase = dc_aid(vdd, code * UNIT_CURRENT_A)
    print("band %d, trim count difference %d, pump code %d, first lock v(ctrl) %.4f V, gain %.0f MHz/V at lock"
          " (%.0f MHz/V from 0.60 to 1.00 V)" % (found["band"], found["delta"], code, found["vctrl_estimate_v"],
                                                   found["kvco_hz_per_v"] / 1e6, found["secant_hz_per_v"] / 1e6),
          flush=True)
    print("DC aid rshunt %.0e ohm: under %.2f nA a node, %.3f ps of static phase against %.2f uA of pump current"
          % (RSHUNT_OHM, leak * 1e9, static_phase * 1e12, code * UNIT_CURRENT_A * 1e6), flush=True)

    # Measure the ring at the first lock voltage with the pump off and correct the voltage, because
    # the calibration runs with the pump holding the filter miss the lock by up to 6 mV
    settings = {"band": found["band"], "code": code, "cal": 0}
    state, first_div, frequency, held = start_state(header, netlist, folder, vdd, settings, found["vctrl_estimate_v"])
    lock = refined_lock(held, frequency, target, found["kvco_hz_per_v"])
    found["vctrl_lock_v"] = lock
    print("ring at %.4f V with the pump off: %.3f MHz, so lock v(ctrl) %.4f V (%+.2f mV on the calibration)"
          % (held, frequency / 1e6, lock, (lock - found["vctrl_estimate_v"]) * 1e3), flush=True)

    # take the model for the same N, k and pump code
    parameters = fitted if fitted is not None else plan_parameters(found, n, k)
    if fitted is not None and blocks is not None:
        icp = (blocks.icp_up[code - 1] + blocks.icp_down[code - 1]) / 2
        print("model at the core's pump code %d: Icp %.2f uA from the pump bench, %.2f uA as fitted;"
              " Kvco %.0f MHz/V as fitted" % (code, icp * 1e6, fitted.icp * 1e6, fitted.kvco / 1e6), flush=True)
        parameters = dataclasses.replace(fitted, icp=icp)
    if (parameters.n, parameters.k) != (n, k):
        raise LoopError("model parameters are for N = %d, k = %d, the run for N = %d, k = %d"
                        % (parameters.n, parameters.k, n, k))

    # Place the reference's mid-swing 1 ns ahead of the divider's first edge. The edge moves by
    # under 10 ps from the state run to the lock voltage, and the step is measured as applied.
    preset = lock + PRESET_OFFSET_V
    first_edge = first_div - PHASE_ERROR_S - REF_EDGE_S / 2
    print("first divider edge due at %.3f ns, first reference ramp from %.3f ns" % (first_div * 1e9, first_edge * 1e9),
          flush=True)

    # run the whole transistor loop
    print("running the closed loop for %.2f us" % (STOP_S * 1e6), flush=True)
    before = ngspice.cpu_seconds()
    raw = run_core(header, netlist, folder, "loop", vdd, settings, STOP_S, first_edge, preset,
                   LOOP_PROBES, cpu_limit_s=LOOP_CPU_LIMIT_S, state=state)
    cpu = ngspice.cpu_seconds() - before
    waves = dict(zip(["time"] + LOOP_VECTORS, [raw["time"]] + [raw[probe] for probe in LOOP_PROBES]))
    figures = analyse(waves, vdd, first_edge, preset, parameters)
    figures.update({
        "band": found["band"], "pump_code": code, "kvco_mhz_per_v": found["kvco_hz_per_v"] / 1e6,
        "vctrl_lock_v": lock, "vctrl_preset_v": preset,
        "loop_cpu_s": cpu, "transistor_cpu_s": ngspice.cpu_seconds() - started,
    })
    for name, value in figures.items():
        print("%s = %.6g" % (name, float(value)), flush=True)
    return figures


def analyse(waves, vdd, first_edge, preset, parameters):
    """Lock, settle and model figures of one settling run."""
    stop = waves["time"][-1]
    ratio = parameters.ratio
    figures = lock_figures(waves, vdd)
    response = step_response(waves, vdd, first_edge, ratio)
    figures.update(settle_figures(response["ref_edges"], response["phase"], response["vc1"], stop))
    if figures["settle_margin_us"] <= 0:
        print("the windowed phase or v(vc1) has not settled by the stop", flush=True)
    offset = preset - figures["vctrl_final_v"]
    divider = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    divider = divider[divider >= EARLIEST_DIVIDER_S]
    if divider.size == 0:
        raise measure.MeasureError("no divider edge in the settling run")
    figures["phase_step_ns"] = (divider[0] - response["ref_edges"][0]) * 1e9
    figures["vctrl_step_mv"] = offset * 1e3
    print("step as applied: divider %.3f ns late, v(ctrl) preset %.2f mV off its final value"
          % (figures["phase_step_ns"], offset * 1e3), flush=True)

    # run the model from the same step
    cycles = response["frequency"].size
    modelled = model.simulate(parameters, offset, figures["phase_step_ns"] * 1e-9, cycles,
                              reset_offset=RESET_RATIO - parameters.n)
    figures.update(compare_with_model(response["frequency"], response["phase"], modelled.frequency,
                                      parameters.target, ratio))
    return figures


def compare_with_model(frequency, phase, modelled, target, ratio):
    """Model figures of one step: settling, peak and phase trajectory, and the largest error of the three."""
    transistor = response_figures(frequency, target)
    predicted = response_figures(modelled, target)
    trajectory = trajectory_error(phase, model_phase(modelled, ratio))
    return {
        "settle_frequency_us": transistor[0] * 1e6, "peak_deviation_mhz": transistor[1] / 1e6,
        "model_settle_frequency_us": predicted[0] * 1e6, "model_peak_deviation_mhz": predicted[1] / 1e6,
        "phase_trajectory_error_pct": trajectory,
        "model_error_pct": max(model_error(transistor, predicted), trajectory),
    }


def main():
    header, netlist, folder = ngspice.environment()
    return main_with_model(header, netlist, folder, ngspice.corner(), None, None)
