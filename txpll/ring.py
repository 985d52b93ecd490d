# Ring oscillator tuning bench
import csv
import sys

import numpy as np

from txpll import measure, ngspice

VREG = 1.35
WINDOW_LOW = 0.40
WINDOW_HEADROOM = 0.45
CENTRE = 0.80
BANDS = 8
REACH_EXTRA_PCT = 2.0
CURRENT_BAND = 4
STOP_S = 26e-9
SETTLE_S = 10e-9
MAX_STEP_S = 10e-12
LEAST_CYCLES = 5

# Runs of the ring bench's own sweep. A band's lowest control runs to SWEEP_STOP_S and its other points
# stop once SWEEP_CYCLES whole cycles of that slowest point follow SETTLE_S. Against 26 ns runs at a
# 10 ps step with five cycles they read the frequencies up to 0.3% low, the gains up to 0.65% low and
# the bank's forward bias 0.35 mV high (ff_cold, extracted ring).
SWEEP_STOP_S = 20e-9
SWEEP_STEP_S = 20e-12
SWEEP_CYCLES = 3

RAMP_V = 0.05
RAMP_START_S = 8e-9
RAMP_S = 16e-9
CSV_NAME = "ring_tuning.csv"

# Bank plates, and every junction on them as (p side, n side). The switch and keeper drains on a
# plate are both n+ in the substrate, so a plate that swings below vss forward-biases them. The
# check starts after SETTLE_S because at enable a plate follows its node's first fall from the
# parked level and dips for about 2 ns before the keeper centres it.
PLATES = ["bb%d%d" % (stage, bit) for stage in (1, 2, 3) for bit in range(3)]
JUNCTIONS = [("0", plate) for plate in PLATES]

# Stand-in for the divider, prescaler and buffer inputs on out, with its wire
LOAD = ["xlp{1}{0} lo{1}{0} out{0} vdd{0} vdd{0} sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 "
        "ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967",
        "xln{1}{0} lo{1}{0} out{0} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 "
        "ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193",
        "cnext{1}{0} lo{1}{0} 0 5f"]
WIRE_F = 10e-15


def control_points(vdd):
    """Both window edges, the centre with a neighbour on each side, and points between."""
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    points = {low, 0.60, 0.70, CENTRE, 0.90, 1.00, 1.20, high}
    return sorted(round(point, 4) for point in points if low <= point <= high)


def band_levels(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in range(3)]


def ring_lines(suffix, vdd, band, control):
    """One ring on its own supplies, with the load stand-in on out."""
    lines = [
        "vdd{0} vdd{0} 0 %g" % vdd,
        "vreg{0} vregs{0} 0 %g" % VREG,
        "rreg{0} vregs{0} vreg{0} 0.1",
        "creg{0} vreg{0} 0 20p",
        "ven{0} ens{0} 0 pwl(0 0 1n 0 1.05n %g)" % vdd,
        "ren{0} ens{0} en{0} 1k",
    ]
    for bit, level in enumerate(band_levels(band, vdd)):
        lines.append("vband%d{0} bands%d{0} 0 %g" % (bit, bit, level))
        lines.append("rband%d{0} bands%d{0} band%d{0} 1k" % (bit, bit, bit))
    lines.append("vctrl{0} vctrl{0} 0 %s" % control)
    lines.append("xring{0} vdd{0} vreg{0} 0 en{0} vctrl{0} band0{0} band1{0} band2{0} out{0} txpll_vco")
    lines.append("cwire{0} out{0} 0 %g" % WIRE_F)
    lines = [line.format(suffix) for line in lines]
    for index in range(3):
        lines.extend(line.format(suffix, index) for line in LOAD)
    return lines


def sweep_deck(header, netlist, vdd, points, bands=range(BANDS), stop=STOP_S, plates=True, step=MAX_STEP_S):
    """One transient per band and control point, each written to point_BAND_INDEX.txt.

    The files hold v(out), i(vreg) and, with PLATES, the voltage of every bank plate.
    """
    probes = sweep_probes(plates)
    lines = ["* ring tuning sweep", ".include %s" % header, ".include %s" % netlist]
    lines.extend(ring_lines("", vdd, 0, "dc %g" % CENTRE))
    lines.append(".options klu")
    lines.append(".control")
    for band in bands:
        for index, control in enumerate(points):
            lines.extend(point_commands(vdd, band, index, control, stop, step, probes))
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines)


def sweep_probes(plates=True):
    probes = "v(out) i(vreg)"
    if plates:
        probes += "".join(" v(xring.%s)" % plate for plate in PLATES)
    return probes


def point_commands(vdd, band, index, control, stop, step, probes):
    """Commands of one sweep transient, written to point_BAND_INDEX.txt."""
    lines = ["alter vband%d dc=%g" % (bit, level) for bit, level in enumerate(band_levels(band, vdd))]
    lines.append("alter vctrl dc=%g" % control)
    lines.append("tran %g %g 0 %g" % (step, stop, step))
    lines.append("wrdata point_%d_%d.txt %s" % (band, index, probes))
    lines.append("destroy all")
    return lines


def sweep_circuit(header, netlist, vdd):
    """Circuit of the bench's own sweep, read once by an interactive run that is sent each point."""
    lines = ["* ring tuning sweep", ".include %s" % header, ".include %s" % netlist]
    lines.extend(ring_lines("", vdd, 0, "dc %g" % CENTRE))
    lines.append(".options klu")
    lines.append(".save %s" % sweep_probes().replace("i(vreg)", "vreg#branch"))
    lines.extend([".end", ""])
    return "\n".join(lines)


def point_stop(slowest_hz, cycles):
    """Stop of a sweep run whose frequency is at least SLOWEST_HZ, so that CYCLES whole cycles follow SETTLE_S.

    The first rising edge can come up to a period after SETTLE_S, so one period is added, and two
    steps more for the last edge's crossing. The stop is rounded up to a whole step and never
    exceeds SWEEP_STOP_S.
    """
    if not slowest_hz > 0:
        raise measure.MeasureError("slowest frequency %r Hz must be positive" % slowest_hz)
    stop = SETTLE_S + (cycles + 1) / slowest_hz + 2 * SWEEP_STEP_S
    return min(SWEEP_STOP_S, np.ceil(stop / SWEEP_STEP_S - 1e-6) * SWEEP_STEP_S)


def ramp_deck(header, netlist, vdd, step=MAX_STEP_S):
    """Two rings at the current band, v(ctrl) ramping up through 0.80 V on one and down on the other."""
    stop = RAMP_START_S + RAMP_S
    lines = ["* ring control input ramps", ".include %s" % header, ".include %s" % netlist]
    for suffix, sign in (("_up", 1), ("_down", -1)):
        first, last = CENTRE - sign * RAMP_V, CENTRE + sign * RAMP_V
        ramp = "pwl(0 %g %g %g %g %g)" % (first, RAMP_START_S, first, stop, last)
        lines.extend(ring_lines(suffix, vdd, CURRENT_BAND, ramp))
    lines.append(".options klu")
    lines.append(".control")
    lines.append("tran %g %g 0 %g" % (step, stop, step))
    lines.append("wrdata ramp.txt v(out_up) i(vctrl_up) v(out_down) i(vctrl_down)")
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines)


def whole_cycles(time, wave, level, start, stop):
    """First and last rising edges of WAVE between START and STOP."""
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < LEAST_CYCLES + 1:
        raise measure.MeasureError("%d rising edges between %g and %g s" % (edges.size, start, stop))
    return edges[0], edges[-1]


def input_capacitance(waves, level):
    """Control-input capacitance from the mean current of an up ramp and a down ramp.

    Taking the difference removes leakage and the mean of the ring's kickback, which are
    common to both ramps.
    """
    slope = 2 * RAMP_V / RAMP_S
    currents = {}
    for suffix in ("_up", "_down"):
        time, out = waves["time"], waves["out" + suffix]
        first, last = whole_cycles(time, out, level, RAMP_START_S + 1e-9, RAMP_START_S + RAMP_S)
        currents[suffix] = -measure.window_mean(time, waves["ictrl" + suffix], first, last)
    return (currents["_up"] - currents["_down"]) / (2 * slope)


def forward_bias(waves, junctions=JUNCTIONS, start=0.0):
    """Largest forward bias in volts over JUNCTIONS and every sample from START; node "0" is ground."""
    if not junctions:
        raise measure.MeasureError("no junctions to check")
    keep = np.asarray(waves["time"], float) >= start
    if not keep.any():
        raise measure.MeasureError("no samples after %g s" % start)
    worst = -np.inf
    for anode, cathode in junctions:
        sides = []
        for node in (anode, cathode):
            if node == "0":
                sides.append(0.0)
            elif node not in waves:
                raise measure.MeasureError("no waveform for junction node %s" % node)
            else:
                wave = np.asarray(waves[node], float)
                if wave.shape != keep.shape or not np.all(np.isfinite(wave)):
                    raise measure.MeasureError("junction node %s has no valid samples" % node)
                sides.append(wave[keep])
        worst = max(worst, float(np.max(sides[0] - sides[1])))
    return worst


def check_table(table, centre=CENTRE):
    if sorted(table) != list(range(BANDS)):
        raise measure.MeasureError("table holds bands %s, need 0..%d" % (sorted(table), BANDS - 1))
    for band, (controls, freqs) in table.items():
        controls, freqs = np.asarray(controls, float), np.asarray(freqs, float)
        if controls.shape != freqs.shape or controls.size < 5:
            raise measure.MeasureError("band %d: need five or more points" % band)
        if not np.all(np.diff(controls) > 0):
            raise measure.MeasureError("band %d: control voltages must rise" % band)
        if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
            raise measure.MeasureError("band %d: frequency missing or not positive" % band)
        index = np.flatnonzero(np.isclose(controls, centre))
        if index.size != 1 or index[0] in (0, controls.size - 1):
            raise measure.MeasureError("band %d: %.2f V must be an inner point" % (band, centre))


def tuning_figures(table, centre=CENTRE):
    """Range, overlap, gain and reach of a band table {band: (controls in V, frequencies in Hz)}.

    Overlap of bands b and b+1 is 100 * (highest f of b - lowest f of b+1) / lowest f of b+1,
    so a gap is negative. Reach margin on each side of a band's centre frequency f0 that has a
    neighbour is its reach minus half the step to that neighbour's centre frequency minus 2%,
    all in percent of f0.
    """
    check_table(table, centre)
    figures = {}
    lows, highs, centres, slopes = [], [], [], []
    for band in range(BANDS):
        controls, freqs = (np.asarray(values, float) for values in table[band])
        middle = int(np.flatnonzero(np.isclose(controls, centre))[0])
        lows.append(freqs.min())
        highs.append(freqs.max())
        centres.append(freqs[middle])
        slopes.extend(np.diff(freqs) / np.diff(controls))
        figures["kvco_b%d" % band] = ((freqs[middle + 1] - freqs[middle - 1])
                                      / (controls[middle + 1] - controls[middle - 1]) / 1e6)
    figures["f_min_mhz"] = lows[0] / 1e6
    figures["f_max_mhz"] = highs[-1] / 1e6
    figures["overlap_min_pct"] = min(100 * (highs[band] - lows[band + 1]) / lows[band + 1]
                                     for band in range(BANDS - 1))
    figures["kvco_min_mhz_per_v"] = min(slopes) / 1e6
    figures["kvco_max_mhz_per_v"] = max(slopes) / 1e6
    margins = []
    for band in range(BANDS):
        f0 = centres[band]
        if band + 1 < BANDS:
            step = abs(centres[band + 1] - f0)
            margins.append(100 * (highs[band] - f0 - step / 2) / f0 - REACH_EXTRA_PCT)
        if band > 0:
            step = abs(f0 - centres[band - 1])
            margins.append(100 * (f0 - lows[band] - step / 2) / f0 - REACH_EXTRA_PCT)
    figures["reach_margin_pct"] = min(margins)
    for band in range(BANDS):
        figures["f_b%d_mhz" % band] = centres[band] / 1e6
    return figures


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_mhz"])
        for band in sorted(table):
            for control, freq in zip(*table[band]):
                writer.writerow([band, "%.4f" % control, "%.3f" % (freq / 1e6)])


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    level = vdd / 2
    points = control_points(vdd)
    print("ring: corner %s, %g V, %g C, v(ctrl) %s V" % (corner["name"], vdd, corner["temp"],
                                                        ", ".join("%.2f" % point for point in points)))

    # Sweep every band over the window
    table = {}
    current = None
    forward = -np.inf
    probes = sweep_probes()
    spice = ngspice.Interactive(sweep_circuit(header, netlist, vdd), folder, "ring_sweep", cpu_limit_s=600)
    try:
        for band in range(BANDS):
            freqs = []
            band_forward = -np.inf

            # Run the lowest control first, whose frequency sets how long the others run
            stop = SWEEP_STOP_S
            for index, control in enumerate(points):
                centre = band == CURRENT_BAND and np.isclose(control, CENTRE)
                if index > 0:
                    stop = point_stop(freqs[0], LEAST_CYCLES if centre else SWEEP_CYCLES)
                spice.send(point_commands(vdd, band, index, control, stop, SWEEP_STEP_S, probes),
                           "band %d at %.2f V" % (band, control))
                waves = ngspice.read_wrdata(folder / ("point_%d_%d.txt" % (band, index)), ["out", "ireg"] + PLATES)
                freqs.append(measure.frequency(waves["time"], waves["out"], level, start=SETTLE_S,
                                               least_cycles=SWEEP_CYCLES))
                band_forward = max(band_forward, forward_bias(waves, start=SETTLE_S))
                if centre:
                    first, last = whole_cycles(waves["time"], waves["out"], level, SETTLE_S, stop)
                    current = -measure.window_mean(waves["time"], waves["ireg"], first, last)
            table[band] = (points, freqs)
            forward = max(forward, band_forward)
            print("ring: band %d  %s MHz, bank forward bias %.0f mV"
                  % (band, " ".join("%.0f" % (freq / 1e6) for freq in freqs), band_forward * 1e3), flush=True)
    finally:
        spice.close()
    write_table(folder / CSV_NAME, table)
    figures = tuning_figures(table)
    figures["bank_forward_mv"] = forward * 1e3

    if current is None or not current > 0:
        raise measure.MeasureError("no vreg current at band %d" % CURRENT_BAND)
    figures["ivreg_ma"] = current * 1e3

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))


def run():
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print("ring: %s" % error, file=sys.stderr)
        sys.exit(1)
