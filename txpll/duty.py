# Duty-cycle bench at the serializer input
import sys

import numpy as np

from txpll import measure, ngspice, ring

TARGETS_HZ = (0.80e9, 1.00e9)
FREQ_TOLERANCE = 0.02
SCAN_INNER = (0.6, 0.8, 1.0, 1.2)
SCAN_STOP_S = 14.5e-9
SCAN_SETTLE_S = 6.5e-9
STOP_S = 77e-9
SETTLE_S = 50e-9
DRIFT_PCT = 0.25
LEAST_CYCLES = 20

# Steps of the scan and of the final runs. Against a 5 ps step, a 20 ps step moved the duty by
# under 0.02% and the ring by under 0.1%, and a 30 ps step moved the scanned frequencies by under 0.2%.
# Against 20 ps, the final runs' 30 ps step moved the duty by up to 0.11% and the ring by 0.2% in ten
# ff_cold samples, and read the 20 to 80% edges 3 to 5 ps slower. The scan leaves out the ring's first two cycles,
# which at ss_hot ran up to 1.5% slow at the top of band 7 and set the 1.00 GHz point 2% high.
SCAN_STEP_S = 30e-12
STEP_S = 30e-12

# The duty corrector starts from its averaging nodes at vdd/2 and its control at this share of
# vdd, which it settled to within 0.03 of at every corner (0.45 at ss_hot, 0.47 at tt and ff_cold).
# Started from the rails it took 60 ns to settle at ss_hot, and 50 ns from here.
CORRECTOR_START = 0.46
EDGE_LOW = 0.2
EDGE_HIGH = 0.8

# A sample whose top band falls short of a target by no more than this is measured 1% under its
# top, so its duty still prints; the shortfall belongs to the ring's range, which its own bench judges
TOP_SHORTFALL = 0.05
TOP_BACKOFF = 0.99

# Serializer input, about 50 fF of MIM at the typical corner (2 fF/um2 on 5 x 5 um after the
# kit's edge bias of 0.15 um), so it follows the capacitor corner
LOAD_W_UM = 4.85

# CPU allowance of a sample's interactive ngspice run, its scan rounds and final run together, about ten
# times what the slowest sample took
CPU_LIMIT_S = 200
PROBES = "v(out) v(clk) i(vdd) i(vddbuf)"

# Bound on the rounds of the band scan, enough to visit every point of every band
SCAN_ROUNDS = 48


def scan_controls(vdd):
    """Both edges of the pump window and the inner points, in volts."""
    return (ring.WINDOW_LOW,) + SCAN_INNER + (round(vdd - ring.WINDOW_HEADROOM, 4),)


def bench_lines(vdd, band, control):
    """Ring on its regulated supply, divider and prescaler stand-ins on out, buffer into the serializer load."""
    lines = [
        "vdd vdd 0 %g" % vdd,
        "vddbuf vddb 0 %g" % vdd,
        "vreg vregs 0 %g" % ring.VREG,
        "rreg vregs vreg 0.1",
        "creg vreg 0 20p",
        "ven ens 0 pwl(0 0 1n 0 1.05n %g)" % vdd,
        "ren ens en 1k",
    ]
    for bit, level in enumerate(ring.band_levels(band, vdd)):
        lines.append("vband%d bands%d 0 %g" % (bit, bit, level))
        lines.append("rband%d bands%d band%d 1k" % (bit, bit, bit))
    lines.append("vctrl vctrl 0 %g" % control)
    lines.append("xring vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco")
    lines.append("cwire out 0 %g" % ring.WIRE_F)
    for index in range(2):
        lines.extend(line.format("", index) for line in ring.LOAD)
    lines.append("xbuf vddb 0 out clk txpll_buf")
    lines.append("xload clk 0 sky130_fd_pr__cap_mim_m3_1 W=%g L=%g MF=1 m=1" % (LOAD_W_UM, LOAD_W_UM))
    return lines


def deck(header, netlist, vdd):
    """Circuit of every duty run, read once by the interactive run that does the scan and the final run.

    The runs change only its sources, so a mismatch sample draws the same devices in the
    scan and in the final run. The final run checks its own frequency all the same.
    """
    lines = ["* duty bench", ".include %s" % header, ".include %s" % netlist]
    lines.extend(bench_lines(vdd, 0, ring.CENTRE))

    # Start the duty corrector near its working point
    lines.append(".ic v(xbuf.avg)=%.4g v(xbuf.av1)=%.4g v(xbuf.vc)=%.4g" % (vdd / 2, vdd / 2, CORRECTOR_START * vdd))

    # Keep only the probes, and solve with KLU, which gives the same waveforms in less time
    lines.append(".options klu")
    lines.append(".save %s" % PROBES)
    lines.extend([".end", ""])
    return "\n".join(lines)


def runs(vdd, points, stop, step, probes, prefix):
    """Commands of one transient per (band, v(ctrl)) point, each written to PREFIX_INDEX.txt."""
    lines = []
    for index, (band, control) in enumerate(points):
        lines.extend("alter vband%d dc=%g" % (bit, level) for bit, level in enumerate(ring.band_levels(band, vdd)))
        lines.append("alter vctrl dc=%g" % control)
        lines.append("tran %g %g 0 %g" % (step, stop, step))
        lines.append("wrdata %s_%d.txt %s" % (prefix, index, probes))
        lines.append("destroy all")
    return lines


def choose_point(table, target, centre=ring.CENTRE):
    """Band and v(ctrl) that put the ring at TARGET Hz, from a scan {band: (controls, freqs)}.

    Among the bands whose scan spans the target, the one whose frequency at
    CENTRE lies nearest it is taken, and v(ctrl) is interpolated linearly
    between the two scan points around the target.
    """
    best = None
    for band, (controls, freqs) in sorted(table.items()):
        controls, freqs = np.asarray(controls, float), np.asarray(freqs, float)
        if controls.shape != freqs.shape or controls.size < 2 or not np.all(np.isfinite(freqs)):
            raise measure.MeasureError("band %d: scan is missing or garbled" % band)
        if not (np.all(np.diff(controls) > 0) and np.all(np.diff(freqs) > 0)):
            raise measure.MeasureError("band %d: frequency must rise with v(ctrl)" % band)
        if not freqs[0] <= target <= freqs[-1]:
            continue
        distance = abs(np.log(np.interp(centre, controls, freqs) / target))
        if best is None or distance < best[0]:
            best = (distance, band, float(np.interp(target, freqs, controls)))
    if best is None:
        raise measure.MeasureError("no band reaches %.0f MHz" % (target / 1e6))
    return best[1], best[2]


def next_point(known, target, controls, centre=ring.CENTRE, bands=ring.BANDS):
    """Next scan point that the search for TARGET needs, or the band and v(ctrl) it settles on.

    KNOWN is {band: {control: frequency}}, and every band in it holds a point at CENTRE. Bands
    are tried nearest first by their frequency at CENTRE, and each is walked from CENTRE toward
    TARGET one point of CONTROLS at a time until two points bracket it or the window ends.
    A band not yet scanned is scanned at CENTRE before a known band is tried, wherever its
    known neighbours leave room for it to lie as near; bisection picks which. Where frequency
    rises with v(ctrl) and with band, this gives what choose_point gives on the full scan.
    Returns ("scan", band, control), ("chosen", band, control) or ("none", None, None).
    """
    controls = sorted(controls)
    if centre not in controls:
        raise measure.MeasureError("%.2f V is not a scan point" % centre)
    for band, points in known.items():
        if centre not in points:
            raise measure.MeasureError("band %d has no point at %.2f V" % (band, centre))
        freqs = [points[control] for control in sorted(points)]
        if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
            raise measure.MeasureError("band %d: frequency must rise with v(ctrl)" % band)
    centres = [known[band][centre] for band in sorted(known)]
    if np.any(np.diff(centres) <= 0):
        raise measure.MeasureError("frequency at %.2f V must rise with band" % centre)

    def distance(band):
        return abs(np.log(known[band][centre] / target))

    def bound(band):
        """Least distance that an unscanned BAND can have, from its scanned neighbours."""
        low = max([known[other][centre] for other in known if other < band], default=0.0)
        high = min([known[other][centre] for other in known if other > band], default=np.inf)
        if low <= target <= high:
            return 0.0
        return np.log(low / target) if target < low else np.log(target / high)

    def pick(candidates):
        least = min(bound(band) for band in candidates)
        closest = sorted(band for band in candidates if bound(band) == least)
        return "scan", closest[(len(closest) - 1) // 2], centre

    unknown = [band for band in range(bands) if band not in known]
    order = sorted(known, key=lambda band: (distance(band), band))
    for band in order:
        nearer = [other for other in unknown if bound(other) < distance(band)]
        if nearer:
            return pick(nearer)
        points = known[band]
        index = controls.index(centre)
        step = -1 if target < points[centre] else 1
        while (points[controls[index]] - target) * step < 0 or len(points) < 2:
            index += step
            if not 0 <= index < len(controls):
                break
            if controls[index] not in points:
                return "scan", band, controls[index]
        else:
            keys = sorted(points)
            return ("chosen",) + choose_point({band: (keys, [points[key] for key in keys])}, target, centre)
    if unknown:
        return pick(unknown)
    return "none", None, None


def reachable_target(table, target):
    """TARGET, or just under the highest scanned frequency when no band reaches TARGET but one comes close."""
    top = max(max(freqs) for _, freqs in table.values())
    if top >= target:
        return target
    if top < (1 - TOP_SHORTFALL) * target:
        raise measure.MeasureError("no band reaches %.0f MHz: the top is %.1f MHz" % (target / 1e6, top / 1e6))
    return top * TOP_BACKOFF


def shortfall_target(known, target, centre=ring.CENTRE):
    """Target for a sample in which no band spans TARGET, from the points scanned so far.

    Every band whose frequency at CENTRE lies under TARGET has been walked to the top of
    the window by then, so the highest point known is the ring's top. Where some band
    runs above TARGET at CENTRE, TARGET falls in a gap between bands and the search fails.
    """
    if any(points[centre] >= target for points in known.values()):
        raise measure.MeasureError("no band reaches %.0f MHz" % (target / 1e6))
    table = {band: (sorted(points), [points[control] for control in sorted(points)])
             for band, points in known.items()}
    used = reachable_target(table, target)
    if used >= target:
        raise measure.MeasureError("no band spans %.0f MHz" % (target / 1e6))
    return used


def tune(controls, scan, targets=TARGETS_HZ):
    """Band and v(ctrl) for each target, scanning only the points that its search needs.

    SCAN(batch, round) returns the ring frequency at each (band, control) of the batch.
    Each round holds the next point of every target still open. Returns the chosen points,
    the targets used, the points scanned {band: {control: frequency}} and the rounds run.
    """
    known = {}
    targets = list(targets)
    chosen = [None] * len(targets)
    for round_index in range(SCAN_ROUNDS + 1):
        batch = []
        for number, target in enumerate(targets):
            if chosen[number] is not None:
                continue
            step, band, control = next_point(known, target, controls)
            if step == "none":
                targets[number] = shortfall_target(known, target)
                step, band, control = next_point(known, targets[number], controls)
            if step == "none":
                raise measure.MeasureError("no band reaches %.1f MHz" % (targets[number] / 1e6))
            if step == "chosen":
                chosen[number] = (band, control)
            elif (band, control) not in batch:
                batch.append((band, control))
        if not batch:
            return chosen, targets, known, round_index
        if round_index == SCAN_ROUNDS:
            break
        freqs = scan(batch, round_index)
        if len(freqs) != len(batch):
            raise measure.MeasureError("%d frequencies for %d scan points" % (len(freqs), len(batch)))
        for (band, control), freq in zip(batch, freqs):
            known.setdefault(band, {})[control] = freq
    raise measure.MeasureError("band scan still open after %d rounds" % SCAN_ROUNDS)


def duty_pct(time, wave, vdd, start):
    """Duty cycle in percent at vdd/2, over every whole cycle after START (at least LEAST_CYCLES)."""
    return 100 * measure.duty(time, wave, vdd / 2, start=start, least_cycles=LEAST_CYCLES)


def drift_pct(time, wave, vdd, start):
    """Duty of the second half of the cycles after START less that of the first half, in percent."""
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < LEAST_CYCLES + 1:
        raise measure.MeasureError("%d rising edges after %g s, need %d" % (rises.size, start, LEAST_CYCLES + 1))
    middle = rises[rises.size // 2]
    late = measure.duty(time, wave, vdd / 2, start=middle, least_cycles=LEAST_CYCLES // 4)
    keep = time <= middle
    early = measure.duty(time[keep], wave[keep], vdd / 2, start=start, least_cycles=LEAST_CYCLES // 4)
    return 100 * (late - early)


def edge_ps(time, wave, vdd, edge, start):
    """Slowest 20 to 80% transition in ps among the edges of one direction after START."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = measure.crossings(time, wave, first, edge)
    ends = measure.crossings(time, wave, last, edge)
    ends = ends[ends >= start]
    if ends.size < LEAST_CYCLES:
        raise measure.MeasureError("%d %s edges after %g s, need %d" % (ends.size, edge, start, LEAST_CYCLES))
    slowest = 0.0
    for end in ends:
        before = begins[begins < end]
        if before.size == 0:
            raise measure.MeasureError("%s edge at %g s has no start" % (edge, end))
        slowest = max(slowest, end - before[-1])
    return slowest * 1e12


def spread(values):
    """Lowest and highest of a list of figures; any missing or non-finite one fails."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no figures, or a figure that is not a number: %s" % values)
    return float(values.min()), float(values.max())


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    level = vdd / 2
    print("duty: corner %s, %g V, %g C, seed %s" % (corner["name"], vdd, corner["temp"], corner["seed"] or "none"),
          flush=True)

    # Scan every band at the centre, then only the points that each target's search asks for
    def scan(batch, round_index):
        name = "scan%d" % round_index
        spice.send(runs(vdd, batch, SCAN_STOP_S, SCAN_STEP_S, "v(out)", name), name)
        freqs = []
        for index in range(len(batch)):
            waves = ngspice.read_wrdata(folder / ("%s_%d.txt" % (name, index)), ["out"])
            freqs.append(measure.frequency(waves["time"], waves["out"], level, start=SCAN_SETTLE_S))
        return freqs

    spice = ngspice.Interactive(deck(header, netlist, vdd), folder, "duty", CPU_LIMIT_S)
    try:
        chosen, targets, known, rounds = tune(scan_controls(vdd), scan)
        for band, points in sorted(known.items()):
            print("duty: band %d  %s" % (band, ", ".join("%.0f MHz at %.2f V" % (points[control] / 1e6, control)
                                                         for control in sorted(points))), flush=True)
        print("duty: %d scan runs in %d rounds" % (sum(len(points) for points in known.values()), rounds), flush=True)
        for target, used in zip(TARGETS_HZ, targets):
            if used != target:
                print("duty: no band reaches %.0f MHz in this sample, so it is measured at %.1f MHz"
                      % (target / 1e6, used / 1e6), flush=True)

        # Run each target until the restorer's bias and the duty corrector settle
        spice.send(runs(vdd, chosen, STOP_S, STEP_S, PROBES, "duty"), "final run")
    finally:
        spice.close()

    figures = {}
    clock, restored = [], []
    for index, (nominal, target, (band, control)) in enumerate(zip(TARGETS_HZ, targets, chosen)):
        waves = ngspice.read_wrdata(folder / ("duty_%d.txt" % index), ["out", "clk", "ivdd", "ibuf"])
        time = waves["time"]
        freq = measure.frequency(time, waves["out"], level, start=SETTLE_S, least_cycles=LEAST_CYCLES)
        if abs(freq / target - 1) > FREQ_TOLERANCE:
            raise measure.MeasureError("band %d at %.3f V runs at %.1f MHz, not %.0f MHz"
                                       % (band, control, freq / 1e6, target / 1e6))
        name = "%d" % round(nominal / 1e6)
        figures["freq_%s_mhz" % name] = freq / 1e6
        figures["band_%s" % name] = band
        figures["vctrl_%s_v" % name] = control
        figures["restorer_%s_pct" % name] = duty_pct(time, waves["out"], vdd, SETTLE_S)
        figures["duty_%s_pct" % name] = duty_pct(time, waves["clk"], vdd, SETTLE_S)
        drift = drift_pct(time, waves["clk"], vdd, SETTLE_S)
        if abs(drift) > DRIFT_PCT:
            raise measure.MeasureError("%s MHz: duty still moves by %.2f%% across the window" % (name, drift))
        figures["rise_%s_ps" % name] = edge_ps(time, waves["clk"], vdd, "rise", SETTLE_S)
        figures["fall_%s_ps" % name] = edge_ps(time, waves["clk"], vdd, "fall", SETTLE_S)
        stop = time[-1]
        figures["buffer_%s_mw" % name] = -vdd * measure.window_mean(time, waves["ibuf"], SETTLE_S, stop) * 1e3
        figures["restorer_%s_mw" % name] = -vdd * measure.window_mean(time, waves["ivdd"], SETTLE_S, stop) * 1e3
        clock.append(figures["duty_%s_pct" % name])
        restored.append(figures["restorer_%s_pct" % name])
        print("duty: %.0f MHz target, band %d at %.3f V: %.1f MHz, restorer %.2f%%, clk_out %.2f%%"
              % (target / 1e6, band, control, freq / 1e6, restored[-1], clock[-1]), flush=True)

    figures["duty_min_pct"], figures["duty_max_pct"] = spread(clock)
    figures["restorer_min_pct"], figures["restorer_max_pct"] = spread(restored)
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))


def run():
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print("duty: %s" % error, file=sys.stderr)
        sys.exit(1)
