# Detector and pump bench
import math
import sys

import numpy as np

from txpll import blocks, calibration, closedloop, ngspice, ring
from txpll import measure as waveform

# Lock case: N = 9 with the loop bench's fraction
N_INT = 9
K_FRAC = closedloop.K_FRAC
TARGET_HZ = calibration.REFERENCE_HZ * (N_INT + K_FRAC / calibration.MODULUS)
PERIOD_S = 1.0 / calibration.REFERENCE_HZ
SOURCE_OHM = 50
EDGE_S = 50e-12
SENSE_OHM = 10.0
RSHUNT_OHM = 1e9
FIRST_EDGE_S = 5e-9
NORMAL_CAL = 0

# Short ring runs, input held at the pump's calibration levels
GAIN_STOP_S = 11e-9
GAIN_SETTLE_S = 3e-9
GAIN_STEPS_PER_CYCLE = 40
GAIN_LEAST_CYCLES = 3
GAIN_CPU_LIMIT_S = 20
LEVEL_CPU_LIMIT_S = 20

# The gain runs of a sample share one interactive ngspice run: up to four bands of the search and the trim
GAIN_INTERACTIVE_RUNS = 5

# Static offset search on a held v(ctrl), one divider offset a reference cycle
SEARCH_OFFSETS_S = (-30e-12, 30e-12)
SEARCH_RUNS = 3
SEARCH_WARMUP = 1

# Bound the step at 200 ps and tighten reltol to 1e-4, so the truncation error places the points.
# In two tt samples this read the zero-charge offset within 0.25 ps of runs at reltol 1e-5 and the
# charge slope within 0.7% (a 20 ps bound at the default reltol: 0.41 ps and 4.1%), in 40% of the
# iterations.
SEARCH_MAX_STEP_S = 200e-12
SEARCH_RELTOL = 1e-4
SEARCH_CPU_LIMIT_S = 45
SEARCH_TOLERANCE_S = 2e-12

# The modulator moves the divider edge by about two ring cycles either way in lock
WORKING_RANGE_S = 2.5e-9
LINEAR_TOLERANCE = 0.05

# Ripple run with the ring at lock
SPUR_CYCLES = 4
SPUR_MEASURE_CYCLES = 2

# Harmonics above the fifth are left out, because the ring's own kickback sits at the ninth
SPUR_HARMONICS = 5
SPUR_STEPS_PER_CYCLE = 25
SPUR_SAMPLES_PER_CYCLE = 400
SPUR_CPU_LIMIT_S = 120

# Pump window
WINDOW_STEP_V = 0.2
CURRENT_SPREAD = 0.3
WINDOW_CPU_LIMIT_S = 40

# Devices whose mismatch draw every deck of one sample must repeat, as (block, device, model).
# The pump has no probe, because Magic numbers its extracted devices anew and it is the first
# block of every deck, so it takes the seed's first draws; the bias reads the same only if the
# pump took the same number of draws before it.
DRAW_PROBES = [("xbias", "xm1", "nfet_01v8"), ("xpfd", "xm2", "nfet_01v8")]

# Blocks in the order that every deck lists them
BLOCK_ORDER = ["xcp", "xbias", "xpfd", "xlf", "xreg", "xvco"]

# Wire loads of the core between these blocks
WIRES = {"up": 3e-15, "upb": 3e-15, "dn": 3e-15, "dnb": 3e-15, "vref": 8e-15, "vreg": 20e-15,
         "vctrl": 5e-15, "out": 15e-15}
WIRE_BLOCK = {"vctrl": "xlf", "vreg": "xreg", "out": "xvco"}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# Decks

def source(name, node, value):
    """Bench source into NODE through a register's or clock driver's output resistance."""
    return ["v%s %s_src 0 %s" % (name, node, value), "r%s %s_src %s %d" % (name, node, node, SOURCE_OHM)]


def clock(vdd, cycles, offsets=None):
    """PWL clock with 50 ps edges, rising at FIRST_EDGE_S + i T + OFFSETS[i]."""
    points = [(0.0, 0.0)]
    for index in range(cycles):
        rise = FIRST_EDGE_S + index * PERIOD_S + (offsets[index] if offsets is not None else 0.0)
        fall = rise + PERIOD_S / 2
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
    return "pwl(%s)" % " ".join("%.12g %.6g" % point for point in points)


def static_sources(vdd, settings):
    lines = []
    static = {"icp": bits(settings["code"], calibration.CODE_BITS), "cal": bits(settings["cal"], 2),
              "band": bits(settings["band"], 3)}
    for group, values in static.items():
        for index, level in enumerate(values):
            lines += source("%s%d" % (group, index), "%s%d" % (group, index), "dc %g" % (level * vdd))
    return lines


def bench_lines(vdd, settings, count, held=None, drive=None, clocks=None):
    """The first COUNT blocks of BLOCK_ORDER with their sources and wires.

    Mismatch draws follow the order of the instances, so a block keeps its draw in every
    deck that lists the same blocks ahead of it. HELD holds vcp through a sense resistor,
    DRIVE feeds the pump's switches from sources in place of the detector and CLOCKS gives
    the reference and divider sources.
    """
    lines = ["vdd vdd 0 %g" % vdd]
    lines += source("en", "en", "dc %g" % vdd)
    lines += static_sources(vdd, settings)
    lines += source("ref", "ref", clocks[0] if clocks else "dc 0")
    lines += source("div", "div", clocks[1] if clocks else "dc 0")
    switches = ["up", "upb", "dn", "dnb"]
    detector = switches
    if drive is not None:
        for name in switches:
            lines += source(name, name, "dc %g" % (vdd * drive[name]))
        detector = ["pfd_" + name for name in switches]
    instances = {
        "xcp": "xcp vdd 0 en up upb dn dnb vref ib_cp ib_amp %s cal0 cal1 vcp vc1 txpll_cp"
               % calibration.CODE_PINS,
        "xbias": "xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias",
        "xpfd": "xpfd vdd 0 ref div en %s txpll_pfd" % " ".join(detector),
        "xlf": "xlf vcp vc1 vctrl 0 txpll_lf",
        "xreg": "xreg vdd 0 en vref ib_reg vreg txpll_reg",
        "xvco": "xvco vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco",
    }
    present = BLOCK_ORDER[:count]
    lines += [instances[name] for name in present]
    if "xreg" not in present:
        lines.append("vbias_reg vdd ib_reg 0")
    if "xvco" in present:
        for index in range(3):
            lines.extend(line.format("", index) for line in ring.LOAD)
    for node, capacitance in WIRES.items():
        if WIRE_BLOCK.get(node, "xcp") in present:
            lines.append("cw_%s %s 0 %g" % (node, node, capacitance))
    if held is not None:
        lines += ["vhold hold 0 dc %.4f" % held, "rsense hold vcp %g" % SENSE_OHM]

    # Shunt every node through 1 Gohm, because the detector's dynamic nodes have no static path.
    # A filter node then leaks under 2 nA against the pump's 1.25 uA least step.
    lines.append(".options rshunt=%g" % RSHUNT_OHM)

    # Go straight to gmin stepping, because plain Newton iteration never finds the operating point
    # of these decks and spent about 100 iterations failing at every one
    lines.append(".options noopiter")
    return lines


def draw_lines(count):
    """Echo the threshold shift that mismatch gave a few devices of the blocks present.

    The draws are set when the deck is read, so the echo follows the deck's analyses and needs no
    operating point of its own.
    """
    present = BLOCK_ORDER[:count]
    return ["echo draw_%s_%s = $&@m.%s.%s.msky130_fd_pr__%s[delvto]" % (block, device, block, device, model)
            for block, device, model in DRAW_PROBES if block in present]


def head(title, header, netlist):
    return [title, ".include %s" % header, ".include %s" % netlist]


def start_lines(vdd, control, ring_on):
    """Filter charged to CONTROL, detector cleared and the ring pushed off its balanced point."""
    nodes = ["v(%s)=%.4f" % (node, control) for node in ("vcp", "vc1", "vctrl")]
    nodes += ["v(xpfd.%s)=%g" % (net, vdd if high else 0.0) for net, high in closedloop.DETECTOR_RESET]
    if ring_on:
        nodes.append("v(xvco.n1)=0")
    return [".ic %s" % " ".join(nodes)]


def level_deck(header, netlist, vdd):
    """Pump and bias with the filter nodes free: the level each calibration code forces on vcp."""
    lines = head("* pump calibration levels", header, netlist)
    lines += bench_lines(vdd, {"code": 32, "cal": 0, "band": 0}, 2)
    lines += [".options klu", ".control"]
    for cal in sorted(closedloop.CAL_LEVELS):
        lines += ["alter vcal%d dc=%g" % (bit, vdd * value) for bit, value in enumerate(bits(cal, 2))]
        lines += ["op", "echo level_%d = $&v(vcp)" % cal, "destroy all"]
    lines += draw_lines(2) + [".endc", ".end", ""]
    return "\n".join(lines)


def gain_deck(header, netlist, vdd, level):
    """Bias, regulator and ring with its input held at LEVEL, to be run by gain_commands.

    The pump is left out to keep these runs short, so the bias and ring take other draws
    of the same seed here than in the pump's decks. The levels come from the pump's own run.
    """
    lines = head("* ring gain at the pump's calibration levels", header, netlist)
    lines += ["vdd vdd 0 %g" % vdd]
    lines += source("en", "en", "dc %g" % vdd)
    lines += static_sources(vdd, {"code": 0, "cal": 0, "band": 0})
    lines += ["xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias",
              "xreg vdd 0 en vref ib_reg vreg txpll_reg",
              "xvco vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco",
              "vbias_cp vdd ib_cp 0", "vbias_amp vdd ib_amp 0",
              "vhold hold 0 dc %.4f" % level, "rsense hold vctrl %g" % SENSE_OHM]
    for index in range(3):
        lines.extend(line.format("", index) for line in ring.LOAD)
    for node in ("vref", "vreg", "vctrl", "out"):
        lines.append("cw_%s %s 0 %g" % (node, node, WIRES[node]))
    lines += [".ic v(xvco.n1)=0", ".options klu method=trap noopiter", ".save v(out)", ".end", ""]
    return "\n".join(lines)


def gain_commands(vdd, band, levels, name):
    """Commands that set BAND and run the ring at each level, writing NAME_INDEX.txt."""
    step = 1.0 / TARGET_HZ / GAIN_STEPS_PER_CYCLE
    lines = ["alter vband%d dc=%g" % (bit, level) for bit, level in enumerate(ring.band_levels(band, vdd))]
    for index, level in enumerate(levels):
        lines += ["alter vhold dc=%.4f" % level,
                  "tran %g %g 0 %g" % (step, GAIN_STOP_S, step),
                  "wrdata %s_%d.txt v(out)" % (name, index),
                  "destroy all"]
    return lines


def search_deck(header, netlist, vdd, settings, control, offsets):
    """Detector and pump into v(ctrl) held at CONTROL, the divider moved to a new offset every cycle."""
    schedule = [offsets[0]] * SEARCH_WARMUP + list(offsets)
    cycles = len(schedule)
    stop = FIRST_EDGE_S + cycles * PERIOD_S - 2.9e-9
    clocks = (clock(vdd, cycles + 1), clock(vdd, cycles + 1, schedule + [schedule[-1]]))
    lines = head("* detector and pump charge against divider offset", header, netlist)
    lines += bench_lines(vdd, settings, 4, held=control, clocks=clocks)
    lines += start_lines(vdd, control, False)
    lines += [".options klu method=trap reltol=%g" % SEARCH_RELTOL, ".control", "save i(vhold) v(ref) v(div)"]
    lines.append("tran %g %g 0 %g" % (SEARCH_MAX_STEP_S, stop, SEARCH_MAX_STEP_S))
    lines.append("wrdata search.txt i(vhold) v(ref) v(div)")
    lines += draw_lines(4) + [".endc", ".end", ""]
    return "\n".join(lines), schedule, stop


def spur_deck(header, netlist, vdd, settings, control, offset):
    """Detector, pump, filter and running ring at lock, the divider OFFSET late at its source."""
    step = 1.0 / TARGET_HZ / SPUR_STEPS_PER_CYCLE
    stop = FIRST_EDGE_S + SPUR_CYCLES * PERIOD_S - 2.9e-9
    clocks = (clock(vdd, SPUR_CYCLES + 1), clock(vdd, SPUR_CYCLES + 1, [offset] * (SPUR_CYCLES + 1)))
    lines = head("* detector, pump and ring at lock", header, netlist)
    lines += bench_lines(vdd, settings, len(BLOCK_ORDER), clocks=clocks)
    lines += start_lines(vdd, control, True)

    # Loosen reltol and chgtol, as the loop bench does. Against the defaults this cut the run by a
    # fifth and moved the largest ripple term at tt from 7.2 to 5.3 uV, about 3 dB on a spur some
    # 60 dB inside its limit.
    lines += [".options klu method=trap reltol=4e-3 chgtol=1e-13", ".control", "save v(vctrl) v(vc1) v(ref) v(div)"]
    lines.append("tran %g %g 0 %g" % (step, stop, step))
    lines.append("wrdata spur.txt v(vctrl) v(vc1) v(ref) v(div)")
    lines += draw_lines(len(BLOCK_ORDER)) + [".endc", ".end", ""]
    return "\n".join(lines), stop


def window_span(vdd):
    """Pump window edges and an even step of at most 200 mV between them."""
    low, high = ring.WINDOW_LOW, vdd - ring.WINDOW_HEADROOM
    count = int(math.ceil((high - low) / WINDOW_STEP_V - 1e-9))
    return low, high, (high - low) / count


# Switch sources of the window runs, with up alone on
WINDOW_DRIVE = {"up": 1, "upb": 0, "dn": 0, "dnb": 1}


def window_sweeps(vdd, prefix):
    """Control lines that sweep v(ctrl) over the window with up alone and then down alone.

    They write PREFIX_up.txt and PREFIX_down.txt.
    """
    low, high, step = window_span(vdd)
    lines = []
    for direction, up, down in (("up", 1, 0), ("down", 0, 1)):
        levels = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down}
        lines += ["alter v%s dc=%g" % (name, vdd * level) for name, level in levels.items()]
        lines.append("dc vhold %.6f %.6f %.6f" % (low, high + step / 2, step))
        lines.append("wrdata %s_%s.txt i(vhold) v(vcp) v(xcp.vidle)" % (prefix, direction))
        lines.append("destroy all")
    return lines


def window_deck(header, netlist, vdd, settings):
    """Up alone and then down alone into v(ctrl) swept over the window, from sources on the switches."""
    low, _, _ = window_span(vdd)
    lines = head("* pump currents and idle node over the window", header, netlist)
    lines += bench_lines(vdd, settings, 2, held=low, drive=WINDOW_DRIVE)
    lines += [".options klu", ".control", "save i(vhold) v(vcp) v(xcp.vidle)"]
    lines += window_sweeps(vdd, "window")
    lines += draw_lines(2) + [".endc", ".end", ""]
    return "\n".join(lines)


# Measurements

def finite(name, *values):
    for value in values:
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise waveform.MeasureError("%s %r is not a finite number" % (name, value))


# The levels scale with the bias's reference, which moves them by up to about 7% in a mismatch
# sample (the fractional-spur bench at tt, seed 9: 0.643, 0.853 and 1.060 V). The trim measures
# the gain between the levels it gets, so only a level further off than this is a broken run.
LEVEL_SPREAD = 0.10


def forced_levels(values):
    """Calibration levels on vcp for codes 1, 2 and 3 from the level run, rising."""
    levels = []
    for cal in sorted(closedloop.CAL_LEVELS):
        name = "level_%d" % cal
        if name not in values:
            raise waveform.MeasureError("level run printed no %s" % name)
        finite(name, values[name])
        if abs(values[name] / closedloop.CAL_LEVELS[cal] - 1) > LEVEL_SPREAD:
            raise waveform.MeasureError("calibration %d forces %.4f V, not %.2f V"
                                        % (cal, values[name], closedloop.CAL_LEVELS[cal]))
        levels.append(values[name])
    return levels


def check_draws(records):
    """Refuse a sample whose decks gave one device different mismatch draws.

    RECORDS holds each deck's printed values; every draw_ name must read the same in all.
    """
    seen = {}
    for deck, values in records.items():
        for name, value in values.items():
            if not name.startswith("draw_"):
                continue
            finite(name, value)
            first = seen.setdefault(name, (deck, value))
            if value != first[1]:
                raise waveform.MeasureError("%s reads %g in %s and %g in %s: the decks drew different mismatch"
                                            % (name, first[1], first[0], value, deck))
    if not seen:
        raise waveform.MeasureError("no deck printed a mismatch draw")
    return len(seen)


def cycle_charges(time, current, edges, before=0.3 * PERIOD_S):
    """Charge of CURRENT over one reference period about each edge, from BEFORE ahead of it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for edge in edges:
        start = edge - before
        charges.append(waveform.window_mean(time, current, start, start + PERIOD_S) * PERIOD_S)
    return np.asarray(charges)


def pin_offsets(time, reference, divided, level, count):
    """Divider minus reference crossing at the detector's inputs for the first COUNT cycles."""
    ref_edges = waveform.crossings(time, reference, level, "rise")
    div_edges = waveform.crossings(time, divided, level, "rise")
    if ref_edges.size < count or div_edges.size < count:
        raise waveform.MeasureError("%d reference and %d divider edges, need %d"
                                    % (ref_edges.size, div_edges.size, count))
    offsets = div_edges[:count] - ref_edges[:count]
    if np.any(np.abs(offsets) > PERIOD_S / 4):
        raise waveform.MeasureError("divider and reference edges are not paired")
    return ref_edges[:count], offsets


def zero_charge_offset(offsets, charges, current):
    """Offset at which the net charge per cycle is zero, on the line through (OFFSETS, CHARGES).

    Divider late means up stays on longer, so the charge must rise with the offset at about
    the pump current CURRENT; a slope of the wrong sign or size, or a curve that is not a
    line, is refused. Returns (offset, slope).
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or np.unique(offsets).size < 2:
        raise waveform.MeasureError("need charges at two or more offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise waveform.MeasureError("offsets or charges hold NaN or infinity")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not 0.5 * current < slope < 2.0 * current:
        raise waveform.MeasureError("charge rises %.3g A with the divider offset, against a pump current of %.3g A"
                                    % (slope, current))
    residual = charges - (slope * offsets + intercept)
    span = slope * np.ptp(offsets)
    if np.unique(offsets).size > 2 and np.max(np.abs(residual)) > LINEAR_TOLERANCE * span:
        raise waveform.MeasureError("charge is not linear in the offset (%.3g C off the line)"
                                    % np.max(np.abs(residual)))
    zero = -intercept / slope
    if abs(zero) > WORKING_RANGE_S:
        raise waveform.MeasureError("net charge is zero only %.3g ns from the reference, outside the detector's "
                                    "working range of %.1f ns" % (zero * 1e9, WORKING_RANGE_S * 1e9))
    return float(zero), float(slope)


def harmonic_amplitudes(time, wave, fundamental, harmonics, start, stop):
    """Peak amplitude of WAVE at each harmonic 1..HARMONICS of FUNDAMENTAL over START..STOP.

    The window must hold whole periods. A quadratic trend is fitted with the harmonics, so
    a drift of the filter does not leak into them.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise waveform.MeasureError("time and wave must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise waveform.MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise waveform.MeasureError("time does not rise")
    finite("fundamental", fundamental)
    if not fundamental > 0 or harmonics < 1:
        raise waveform.MeasureError("fundamental and harmonics must be positive")
    periods = (stop - start) * fundamental
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise waveform.MeasureError("window %g..%g s holds %.4f periods, need a whole number" % (start, stop, periods))
    if not time[0] <= start < stop <= time[-1]:
        raise waveform.MeasureError("window %g..%g s lies outside %g..%g s" % (start, stop, time[0], time[-1]))
    count = int(round(periods)) * SPUR_SAMPLES_PER_CYCLE
    grid = start + (stop - start) * np.arange(count) / count
    values = np.interp(grid, time, wave)
    span = (grid - start) / (stop - start)
    columns = [np.ones_like(grid), span, span ** 2]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * fundamental * grid
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if rank < len(columns):
        raise waveform.MeasureError("harmonic fit is degenerate")
    return [float(math.hypot(coefficients[3 + 2 * index], coefficients[4 + 2 * index]))
            for index in range(harmonics)]


def sideband_dbc(kvco, amplitude, frequency):
    """Narrow-band FM sideband of a ripple AMPLITUDE (peak, V) at FREQUENCY on a gain KVCO (Hz/V)."""
    finite("Kvco", kvco)
    finite("ripple amplitude", amplitude)
    finite("ripple frequency", frequency)
    if kvco <= 0 or frequency <= 0 or amplitude < 0:
        raise waveform.MeasureError("Kvco and frequency must be positive and the amplitude not negative")
    if amplitude == 0:
        raise waveform.MeasureError("ripple amplitude is exactly zero")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


def worst_sideband(amplitudes, fundamental, kvco):
    """Largest sideband over the harmonics, as (harmonic, dBc)."""
    if len(amplitudes) == 0:
        raise waveform.MeasureError("no harmonics")
    sidebands = [(index + 1, sideband_dbc(kvco, amplitude, (index + 1) * fundamental))
                 for index, amplitude in enumerate(amplitudes)]
    return max(sidebands, key=lambda item: item[1])


def read_window(path, vdd):
    """Currents, held v(ctrl) and idle node from one window sweep."""
    waves = ngspice.read_wrdata(path, ["current", "vcp", "idle"])
    low, high, _ = window_span(vdd)
    points = waves["time"]
    if abs(points[0] - low) > 1e-4 or abs(points[-1] - high) > 1e-4:
        raise waveform.MeasureError("%s sweeps %.4f..%.4f V, not the window %.4f..%.4f V"
                                    % (path, points[0], points[-1], low, high))
    for name in ("current", "vcp", "idle"):
        if not np.all(np.isfinite(waves[name])):
            raise waveform.MeasureError("%s: %s holds NaN or infinity" % (path, name))
    return waves


def window_figures(up_sweep, down_sweep, lock):
    """Mismatch over the window and at LOCK, and the idle node's error at the window's edges.

    Up current flows into the held node and down current out of it, so the sense source
    reads them with opposite signs. With up alone on the idle branch carries the down current,
    and with down alone the up current.
    """
    points = up_sweep["time"]
    if down_sweep["time"].shape != points.shape or np.any(np.abs(down_sweep["time"] - points) > 1e-9):
        raise waveform.MeasureError("up and down sweeps differ in their points")
    up = up_sweep["current"]
    down = -down_sweep["current"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise waveform.MeasureError("pump current is not positive over the window: up alone %.3f to %.3f uA, "
                                    "down alone %.3f to %.3f uA" % (up.min() * 1e6, up.max() * 1e6,
                                                                    down.min() * 1e6, down.max() * 1e6))
    mismatch = blocks.mismatch_pct(up, down)
    worst = blocks.worst_mismatch(mismatch)
    if not points[0] <= lock <= points[-1]:
        raise waveform.MeasureError("lock voltage %.4f V lies outside the window" % lock)
    errors = [sweep["idle"][index] - sweep["vcp"][index] for sweep in (up_sweep, down_sweep) for index in (0, -1)]
    idle = max(errors, key=abs)
    return {"mismatch_max": abs(worst), "mismatch_worst": worst,
            "mismatch_lock": float(np.interp(lock, points, mismatch)),
            "idle_error": abs(idle), "idle_error_signed": idle,
            "up_lock": float(np.interp(lock, points, up)), "down_lock": float(np.interp(lock, points, down))}


def check_current(name, current, code):
    """Refuse a pump current more than CURRENT_SPREAD from code x 1.25 uA.

    The unit current is vref over a res_high_po resistor, so it follows the resistor corner
    (about 19% at the corners run).
    """
    finite(name, current)
    nominal = code * closedloop.UNIT_CURRENT_A
    if abs(current / nominal - 1) > CURRENT_SPREAD:
        raise waveform.MeasureError("%s current %.3f uA at code %d, against %.2f uA nominal"
                                    % (name, current * 1e6, code, nominal * 1e6))


# Bench steps

class Bench:
    gain = None

    def __init__(self, header, netlist, folder, corner):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.corner = corner
        self.vdd = corner["vdd"]
        self.records = {}

    def run(self, deck, name, limit):
        log = ngspice.run(deck, self.folder / name, name, cpu_limit_s=limit)
        values = ngspice.values(log)
        self.records[name] = values
        return values

    def levels(self):
        values = self.run(level_deck(self.header, self.netlist, self.vdd), "levels", LEVEL_CPU_LIMIT_S)
        return forced_levels(values)

    def frequencies(self, band, levels, name):
        # Start the gain run on the first run, as the levels are known only then
        if self.gain is None:
            self.gain = ngspice.Interactive(gain_deck(self.header, self.netlist, self.vdd, levels[0]), self.folder / "gain",
                                        "gain", GAIN_INTERACTIVE_RUNS * GAIN_CPU_LIMIT_S)
        self.gain.send(gain_commands(self.vdd, band, levels, name), name)
        result = []
        for index in range(len(levels)):
            waves = ngspice.read_wrdata(self.folder / "gain" / ("%s_%d.txt" % (name, index)), ["out"])
            result.append(waveform.frequency(waves["time"], waves["out"], self.vdd / 2, start=GAIN_SETTLE_S,
                                             least_cycles=GAIN_LEAST_CYCLES))
        return result

    def calibrate(self, levels, n=N_INT, k=K_FRAC):
        """Band and code as the sequencer takes them at N + k/509, and the lock voltage and gain at that band."""
        target = calibration.REFERENCE_HZ * (n + k / calibration.MODULUS)
        centre = {}

        def count(band):
            if band not in centre:
                centre[band] = self.frequencies(band, [levels[1]], "band%d" % band)[0]
                print("pump: band %d at %.4f V runs %.2f MHz" % (band, levels[1], centre[band] / 1e6), flush=True)
            return calibration.edge_count(centre[band], calibration.SEARCH_CYCLES)

        try:
            band, counted = calibration.band_search(count, n, k)
            low, high = self.frequencies(band, [levels[0], levels[2]], "trim")
        finally:
            if self.gain is not None:
                self.gain.close()
                self.gain = None
        delta = (calibration.edge_count(high, calibration.TRIM_CYCLES)
                 - calibration.edge_count(low, calibration.TRIM_CYCLES))
        code = calibration.trim_code(delta, n, k)
        if code is None:
            raise waveform.MeasureError("trim fails: count difference %d gives no code in %d..%d"
                                        % (delta, *calibration.CODE_RANGE))
        tuning = [low, centre[band], high]
        lock, kvco = closedloop.locked_control(levels, tuning, target)
        print("pump: band %d (counts %s), %s MHz at %s V, count difference %d, code %d"
              % (band, ", ".join("%d:%d" % pair for pair in counted),
                 "/".join("%.2f" % (value / 1e6) for value in tuning), "/".join("%.4f" % value for value in levels),
                 delta, code), flush=True)
        return {"band": band, "code": code, "cal": NORMAL_CAL}, lock, kvco

    def window(self, settings, lock):
        self.run(window_deck(self.header, self.netlist, self.vdd, settings), "window", WINDOW_CPU_LIMIT_S)
        sweeps = [read_window(self.folder / "window" / ("window_%s.txt" % direction), self.vdd)
                  for direction in ("up", "down")]
        figures = window_figures(sweeps[0], sweeps[1], lock)
        for direction in ("up", "down"):
            check_current(direction, figures[direction + "_lock"], settings["code"])
        return figures

    def search_run(self, settings, control, offsets, index):
        name = "search%d" % index
        deck, schedule, stop = search_deck(self.header, self.netlist, self.vdd, settings, control, offsets)
        self.run(deck, name, SEARCH_CPU_LIMIT_S)
        waves = ngspice.read_wrdata(self.folder / name / "search.txt", ["current", "ref", "div"])
        edges, pins = pin_offsets(waves["time"], waves["ref"], waves["div"], self.vdd / 2, len(schedule))
        charges = cycle_charges(waves["time"], waves["current"], edges)
        keep = slice(SEARCH_WARMUP, None)
        skew = float(np.mean(pins[keep] - np.asarray(schedule[keep])))
        return pins[keep], charges[keep], skew

    def static_offset(self, settings, control, current):
        """Divider offset at the source that gives zero net charge, by a bounded secant search."""
        centre = 0.0
        for index in range(1, SEARCH_RUNS + 1):
            offsets = [centre + value for value in SEARCH_OFFSETS_S]
            pins, charges, skew = self.search_run(settings, control, offsets, index)
            zero, slope = zero_charge_offset(pins, charges, current)
            print("pump: search %d, divider %s ps at the inputs: %s fC a cycle, zero charge at %.2f ps"
                  % (index, "/".join("%.1f" % (value * 1e12) for value in pins),
                     "/".join("%.3f" % (value * 1e15) for value in charges), zero * 1e12), flush=True)
            inside = pins.min() - SEARCH_TOLERANCE_S <= zero <= pins.max() + SEARCH_TOLERANCE_S
            centre = zero - skew
            if inside:
                return zero, centre, slope
        raise waveform.MeasureError("static offset search left %.2f ps outside its last span after %d runs"
                                    % (zero * 1e12, SEARCH_RUNS))

    def spur(self, settings, control, offset, kvco):
        deck, stop = spur_deck(self.header, self.netlist, self.vdd, settings, control, offset)
        self.run(deck, "spur", SPUR_CPU_LIMIT_S)
        waves = ngspice.read_wrdata(self.folder / "spur" / "spur.txt", ["vctrl", "vc1", "ref", "div"])
        stop = min(stop, float(waves["time"][-1]))
        start = stop - SPUR_MEASURE_CYCLES * PERIOD_S
        amplitudes = harmonic_amplitudes(waves["time"], waves["vctrl"], calibration.REFERENCE_HZ, SPUR_HARMONICS,
                                         start, stop)
        harmonic, dbc = worst_sideband(amplitudes, calibration.REFERENCE_HZ, kvco)
        edges, pins = pin_offsets(waves["time"], waves["ref"], waves["div"], self.vdd / 2, SPUR_CYCLES)
        measured = pins[edges >= start]
        drift = (waveform.window_mean(waves["time"], waves["vc1"], stop - PERIOD_S, stop)
                 - waveform.window_mean(waves["time"], waves["vc1"], start, start + PERIOD_S))
        print("pump: v(ctrl) ripple %s uV at harmonics 1..%d, largest sideband at harmonic %d"
              % ("/".join("%.3f" % (value * 1e6) for value in amplitudes), SPUR_HARMONICS, harmonic), flush=True)
        return {"dbc": dbc, "harmonic": harmonic, "ripple": amplitudes[harmonic - 1],
                "offset": float(np.mean(measured)), "drift": drift}


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    print("pump: corner %s, %g V, %g C, sample seed %s; lock at N %d, k %d (%.2f MHz)"
          % (corner["name"], vdd, corner["temp"], corner["seed"] or "none", N_INT, K_FRAC, TARGET_HZ / 1e6),
          flush=True)
    bench = Bench(header, netlist, folder, corner)

    # Read the pump's calibration levels, then band, code and ring gain as the sequencer finds them
    levels = bench.levels()
    settings, lock, kvco = bench.calibrate(levels)
    print("pump: lock at %.4f V, Kvco %.1f MHz/V" % (lock, kvco / 1e6), flush=True)

    # Measure up and down over the window at the trimmed code
    window = bench.window(settings, lock)
    print("pump: up %.3f uA, down %.3f uA at lock; worst mismatch %+.3f%%, idle error %+.2f mV"
          % (window["up_lock"] * 1e6, window["down_lock"] * 1e6, window["mismatch_worst"],
             window["idle_error_signed"] * 1e3), flush=True)

    # Find the static offset and run the ring there
    current = 0.5 * (window["up_lock"] + window["down_lock"])
    static, source_offset, slope = bench.static_offset(settings, lock, current)
    spur = bench.spur(settings, lock, source_offset, kvco)
    draws = check_draws(bench.records)
    print("pump: %d mismatch draws read alike in every deck of the pump" % draws, flush=True)

    results = {
        "ref_spur_dbc": spur["dbc"],
        "static_offset_ps": spur["offset"] * 1e12,
        "search_offset_ps": static * 1e12,
        "kvco_mhz_per_v": kvco / 1e6,
        "pump_code": settings["code"],
        "band": settings["band"],
        "vctrl_lock_v": lock,
        "ripple_uv": spur["ripple"] * 1e6,
        "spur_harmonic": spur["harmonic"],
        "vc1_drift_uv": spur["drift"] * 1e6,
        "charge_slope_ua": slope * 1e6,
        "pump_mismatch_max_pct": window["mismatch_max"],
        "pump_mismatch_lock_pct": window["mismatch_lock"],
        "idle_error_max_mv": window["idle_error"] * 1e3,
    }
    for name, value in results.items():
        print("%s = %.6g" % (name, value), flush=True)


def run():
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasureError, OSError, ValueError) as error:
        print("pump: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        ngspice.print_cpu_time()
