# Multi-modulus divider bench
import argparse
import sys

import numpy as np

from txpll import measure, ngspice, ring
from txpll.model.mash import output

PAIR_RATIOS = "5-14"
PAIR_MARGIN = 1.1
REF_HZ = 100e6
STREAM_N = 8
STREAM_KS = (1, 254)
STREAM_CYCLES = 1000

# Split each stream into runs under 7.6 us of simulated time. Longer runs stopped
# with "timestep too small" on a ratio-bit source near 7.7 us in ngspice.
CHUNK_CYCLES = 700
SUPPLY_CLOCK_HZ = 1e9
SUPPLY_RATIO = 10
SUPPLY_TRTOL = 2

# Each run holds the first word for the start-up and one whole output period, and the word
# changes are placed from the output edge that follows. The first output edge came 3.4 to 3.7
# input cycles after the start at tt and ss_hot.
LEAD_START_CYCLES = 8
LEAD_PERIODS = 1
EDGE_S = 50e-12

# Solver settings of the divider runs. A 100 ps step cap lets the truncation error place the
# points, and abstol=10 nA with vntol=1 mV lets the device bypass skip idle devices. Against a
# 10 ps step cap the output edges moved by up to 7.5 ps in the pairs at trtol=3 and 7.3 ps in a
# stream at trtol=4 (3.7 and 3.1 ps at trtol=2), far inside the 0.1 ns between GAP_S and MARGIN_S.
STEP_S = 100e-12
SOLVER = "method=trap klu abstol=1e-8 vntol=1e-3"
PAIR_TRTOL = 3
STREAM_TRTOL = 4

# The bypass is switched on only after the first steps, because with it the operating point
# converged falsely (the clock inverter's output at 1.0 V).
BYPASS_AFTER_STEPS = 20

# Word changes are placed at least GAP_S from each predicted output edge, and each
# period is checked against the word valid at its first edge. A change within
# MARGIN_S of a measured edge (kit buffer delay plus register aperture) counts as wrong.
GAP_S = 0.4e-9
MARGIN_S = 0.3e-9
LEVEL = 0.9

# Stop a stuck run at three times the slowest run seen (322 CPU-s for the pairs on a loaded
# host) on a host 1.73 times slower
CPU_BASE_S = 120
CPU_PER_WORD_S = 16


def debruijn(symbols, order=2):
    """De Bruijn sequence over SYMBOLS, closed by repeating its first ORDER - 1 symbols."""
    symbols = list(symbols)
    count = len(symbols)
    digits = [0] * count * order
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(digits[1:p + 1])
            return
        digits[t] = digits[t - p]
        extend(t + 1, p)
        for j in range(digits[t - p] + 1, count):
            digits[t] = j
            extend(t + 1, t)

    extend(1, 1)
    sequence += sequence[:order - 1]
    return [symbols[i] for i in sequence]


def period_counts(clock_edges, out_edges):
    """Input cycles in each output period, each output edge tied to the clock edge that launched it.

    The latency from clock to output is taken as the circular mean over all
    output edges, and every edge must sit within a quarter period of it.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if clock_edges.size < 3 or out_edges.size < 2:
        raise measure.MeasureError("%d clock and %d output edges are too few"
                                   % (clock_edges.size, out_edges.size))
    period = float(np.median(np.diff(clock_edges)))
    if np.max(np.abs(np.diff(clock_edges) - period)) > 0.05 * period:
        raise measure.MeasureError("input clock is not periodic")
    phase = 2 * np.pi * (out_edges - clock_edges[0]) / period
    mean = np.angle(np.mean(np.exp(1j * phase)))
    offset = np.angle(np.exp(1j * (phase - mean))) / (2 * np.pi)
    if np.max(np.abs(offset)) > 0.25:
        raise measure.MeasureError("output latency spreads over %.2f of an input period"
                                   % (np.max(offset) - np.min(offset)))
    launch = out_edges - (mean / (2 * np.pi) + offset) * period
    index = np.searchsorted(clock_edges, launch - 0.5 * period)
    near = np.abs(clock_edges[np.minimum(index, clock_edges.size - 1)] - launch) < 0.25 * period
    if not np.all(near):
        raise measure.MeasureError("an output edge has no launching clock edge")
    return np.diff(index)


def words_at(edges, change_times, words, margin):
    """Word valid at each edge, WORDS[0] before the first change; None where a change lies within MARGIN."""
    change_times = np.asarray(change_times, dtype=float)
    if len(words) != change_times.size + 1:
        raise measure.MeasureError("%d words for %d changes" % (len(words), change_times.size))
    if change_times.size and np.any(np.diff(change_times) <= 0):
        raise measure.MeasureError("word changes are not in time order")
    valid = []
    for edge in np.asarray(edges, dtype=float):
        if change_times.size and np.min(np.abs(change_times - edge)) < margin:
            valid.append(None)
        else:
            valid.append(words[int(np.searchsorted(change_times, edge))])
    return valid


def ratio_errors(counts, expected, periods):
    """Periods whose count differs from the word taken at their first edge, and periods missing."""
    if len(counts) != len(expected):
        raise measure.MeasureError("%d counts for %d expected words" % (len(counts), len(expected)))
    wrong = sum(1 for count, word in zip(counts, expected) if word is None or count != word)
    return wrong + max(0, periods - len(counts))


def pair_changes(first_edge, words, period):
    """Change times that load each next word at a phase swept across the output period."""
    times = []
    edge = first_edge
    for index, word in enumerate(words[:-1]):
        span = word * period
        share = (index * 0.6180339887) % 1.0
        times.append(edge + GAP_S + share * (span - 2 * GAP_S))
        edge += span
    return np.array(times), edge


def stream_changes(first_edge, words, period, ref_period):
    """Reference falling edges, phased so the earliest update lands GAP_S before its output edge."""
    edges = first_edge + period * np.concatenate(([0.0], np.cumsum(words[:-1])))
    lag = edges[1:] - ref_period * np.arange(len(words) - 1)
    start = np.min(lag) - GAP_S
    if np.max(lag) - start > ref_period - GAP_S:
        raise measure.MeasureError("output edges wander over %.2f ns, too far for one update a cycle"
                                   % ((np.max(lag) - np.min(lag)) * 1e9))
    return start + ref_period * np.arange(len(words) - 1), edges[-1]


def bit_points(bit, change_times, words, vdd):
    """Time and value pairs of ratio bit BIT, with a ramp of EDGE_S at each change that flips it."""
    if len(change_times) > 1 and np.min(np.diff(change_times)) <= EDGE_S:
        raise measure.MeasureError("word changes closer than one edge apart")
    points = ["0 %g" % (vdd * ((words[0] >> bit) & 1))]
    for time, before, after in zip(change_times, words[:-1], words[1:]):
        if (before >> bit) & 1 != (after >> bit) & 1:
            points.append("%.12g %g %.12g %g" % (time, vdd * ((before >> bit) & 1),
                                                time + EDGE_S, vdd * ((after >> bit) & 1)))
    return points


def bit_source(bit, change_times, words, vdd):
    return "vr%d rs%d 0 pwl(%s)" % (bit, bit, " ".join(bit_points(bit, change_times, words, vdd)))


def bit_alter(bit, change_times, words, vdd):
    """Command that loads a new waveform into ratio bit BIT; None where the bit never changes."""
    points = bit_points(bit, change_times, words, vdd)
    if len(points) == 1:
        return None
    return "alter @vr%d[pwl] = [ %s ]" % (bit, " ".join(points))


def deck(title, header, netlist, vdd, period, change_times, words, stop, probes, prescaler=False,
         control=True, trtol=PAIR_TRTOL):
    lines = ngspice.deck_head("* %s" % title, header, netlist) + [
             "vdd vdd 0 %g" % vdd,
             "vdiv vdd vdiv 0",
             "vclk clks 0 pulse(%g 0 0.2n %g %g %.12g %.12g)" % (vdd, EDGE_S, EDGE_S, period / 2 - EDGE_S, period),
             "xclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4"]
    for bit in range(4):
        lines.append(bit_source(bit, change_times, words, vdd))
        lines.append("xr%d rs%d 0 0 vdd vdd r%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit))
    lines += ["xdiv vdiv 0 clk r0 r1 r2 r3 out txpll_div",
              "* detector input, two kit inverters and 3 fF of wire",
              "xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2",
              "xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2",
              "cwire out 0 3f"]
    if prescaler:
        lines += ["vpre vdd vpre 0",
                  "xpre vpre 0 clk pre txpll_div16",
                  "* counter input, one kit flip-flop clock and wire",
                  "xcount pre qd 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1",
                  "xqd q 0 0 vdd vdd qd sky130_fd_sc_hd__inv_1",
                  "cpre pre 0 5f"]
    lines += [".option %s trtol=%g" % (SOLVER, trtol),
              ".save %s" % " ".join(probes),
              ".tran %g %.12g" % (STEP_S, stop)]
    if control:
        lines += [".control"] + start_commands() + [
                  "resume",
                  "wrdata %s.txt %s" % (title.split()[0], " ".join(probes)),
                  ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def start_commands():
    return ["stop after %d" % BYPASS_AFTER_STEPS, "run", "delete all", "option bypass=1"]


def simulate(name, folder, header, netlist, vdd, period, change_times, words, stop, probes, prescaler=False):
    text = deck("%s divider run" % name, header, netlist, vdd, period, change_times, words, stop, probes, prescaler,
                trtol=SUPPLY_TRTOL)
    ngspice.run(text, folder, name, cpu_limit_s=CPU_BASE_S + CPU_PER_WORD_S * len(words))
    waves = ngspice.read_wrdata(folder / ("%s.txt" % name), probes)
    if waves["time"][-1] < 0.99 * stop:
        raise ngspice.SimulationError("%s stopped at %g s of %g s" % (name, waves["time"][-1], stop))
    return waves


def check(name, folder, header, netlist, vdd, period, words, place, prescaler=False, trtol=PAIR_TRTOL):
    """Run a word sequence and return the count of wrong periods and of wrong prescaler periods.

    The opening word is held for the start-up and LEAD_PERIODS whole output periods. The run then
    pauses, PLACE turns the next output edge into the word changes, and the same run goes on with
    them loaded into the ratio-bit sources.
    """
    probes = ["v(clk)", "v(out)"] + (["v(pre)"] if prescaler else [])
    opening = (LEAD_START_CYCLES + LEAD_PERIODS * words[0]) * period
    bound = opening + (sum(words) + 3 * words[0]) * period + 3e-9
    text = deck("%s divider run" % name, header, netlist, vdd, period, [], [words[0]], bound, probes,
                prescaler, control=False, trtol=trtol)
    simulator = ngspice.Interactive(text, folder, name, cpu_limit_s=CPU_BASE_S + CPU_PER_WORD_S * len(words))
    level = LEVEL * vdd / 1.8
    try:
        # hold the opening word and find the anchor edge
        simulator.send(start_commands() + ["stop when time = %.12g" % opening, "resume",
                                         "wrdata %s_lead.txt v(out)" % name], "opening")
        lead = ngspice.read_wrdata(folder / ("%s_lead.txt" % name), ["v(out)"])
        if lead["time"][-1] < 0.99 * opening:
            raise ngspice.SimulationError("%s: opening stopped at %g s of %g s" % (name, lead["time"][-1], opening))
        edges = measure.crossings(lead["time"], lead["v(out)"], level)
        if edges.size < LEAD_PERIODS + 1:
            raise measure.MeasureError("%s: divider gave %d output edges in its opening" % (name, edges.size))
        # anchor on the next edge, which the held word puts one whole period after the last
        start = edges[-1] + words[0] * period
        times, last = place(start)
        while times.size and times[0] <= lead["time"][-1] + EDGE_S:
            start += words[0] * period
            times, last = place(start)

        # Load the word changes and run on. Sources altered in a paused run set no breakpoints, so
        # the steps need not land on the bit ramps, which settle long before the edge that takes them.
        stop = last + words[-1] * period + 2e-9
        loads = [bit_alter(bit, times, words, vdd) for bit in range(4)]
        simulator.send(["delete all"] + [line for line in loads if line] +
                     ["stop when time = %.12g" % stop, "resume",
                      "wrdata %s.txt %s" % (name, " ".join(probes))], "word sequence")
    finally:
        simulator.close()
    waves = ngspice.read_wrdata(folder / ("%s.txt" % name), probes)
    if waves["time"][-1] < 0.99 * stop:
        raise ngspice.SimulationError("%s stopped at %g s of %g s" % (name, waves["time"][-1], stop))

    # count each period against the word it took
    clock = measure.crossings(waves["time"], waves["v(clk)"], level)
    edges = measure.crossings(waves["time"], waves["v(out)"], level)
    edges = edges[edges > start - period / 2]
    counts = period_counts(clock, edges)
    expected = words_at(edges[:-1], times, words, MARGIN_S)
    errors = ratio_errors(counts, expected, len(words))
    ambiguous = sum(1 for word in expected if word is None)
    print("%s: %d periods checked, %d wrong, %d with a word change within %.1f ns of the edge"
          % (name, len(counts), errors, ambiguous, MARGIN_S * 1e9), file=sys.stderr)
    prescale = None
    if prescaler:
        pre = measure.crossings(waves["time"], waves["v(pre)"], level)
        pre_counts = period_counts(clock, pre[pre > start])
        prescale = int(np.sum(pre_counts != 16)) + (0 if len(pre_counts) >= 3 else 1)
    return errors, prescale


def supply(folder, header, netlist, vdd):
    period = 1 / SUPPLY_CLOCK_HZ
    stop = 80e-9
    probes = ["v(out)", "v(pre)", "i(vdiv)", "i(vpre)"]
    waves = simulate("supply", folder, header, netlist, vdd, period, [], [SUPPLY_RATIO], stop, probes, True)
    level = LEVEL * vdd / 1.8
    result = {}
    for name, node, source, cycles in (("idiv_ma", "v(out)", "i(vdiv)", 4), ("ipre_ma", "v(pre)", "i(vpre)", 2)):
        edges = measure.crossings(waves["time"], waves[node], level)
        edges = edges[edges > 20e-9]
        if edges.size < cycles + 1:
            raise measure.MeasureError("supply run: %d edges on %s" % (edges.size, node))
        result[name] = 1e3 * measure.window_mean(waves["time"], waves[source], edges[0], edges[cycles])
    return result


def ring_top(folder, header, netlist, vdd):
    """Frequency in Hz of the ring's highest band at the top of the pump window, from a short ring run."""
    control = round(vdd - ring.WINDOW_HEADROOM, 4)
    band = ring.BANDS - 1
    deck = ring.sweep_deck(header, netlist, vdd, [control], bands=[band], plates=False)
    ngspice.run(deck, folder, "ring_top", cpu_limit_s=60)
    waves = ngspice.read_wrdata(folder / ("point_%d_0.txt" % band), ["out", "ireg"])
    return measure.frequency(waves["time"], waves["out"], vdd / 2, start=ring.SETTLE_S,
                             least_cycles=ring.LEAST_CYCLES)


def pair_clock(top_hz):
    """Clock of the ordered pairs, PAIR_MARGIN above the ring's highest frequency."""
    if not (np.isfinite(top_hz) and 0.3e9 < top_hz < 5e9):
        raise measure.MeasureError("ring top frequency %g Hz is not a running ring" % top_hz)
    return PAIR_MARGIN * top_hz


def main():
    parser = argparse.ArgumentParser(description="Multi-modulus divider bench")
    parser.add_argument("--cycles", type=int, default=STREAM_CYCLES, help="divider cycles per stream run")
    parser.add_argument("--runs", default="pairs,stream", help="runs to make, comma-separated")
    parser.add_argument("--pair-ratios", default=PAIR_RATIOS, help="lowest and highest ratio of the pairs run, as 5-14")
    parser.add_argument("--ks", default=",".join(str(k) for k in STREAM_KS), help="stream inputs k, comma-separated")
    args = parser.parse_args()
    runs = set(args.runs.split(","))
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    print("divider: corner %s, %g V, %g C" % (corner["name"], vdd, corner["temp"]), file=sys.stderr)
    figures = {}

    # ordered pairs at the speed rule, 1.1 times the ring's top at this corner
    if "pairs" in runs:
        top = ring_top(folder, header, netlist, vdd)
        clock = pair_clock(top)
        figures["ring_top_mhz"] = top / 1e6
        figures["pair_clock_mhz"] = clock / 1e6
        print("divider: ring top %.0f MHz, pairs clocked at %.0f MHz" % (top / 1e6, clock / 1e6),
              file=sys.stderr, flush=True)
        period = 1 / clock
        low, high = (int(text) for text in args.pair_ratios.split("-"))
        if not 4 <= low < high <= 15:
            raise measure.MeasureError("pair ratios %s lie outside 4..15" % args.pair_ratios)
        words = debruijn(range(low, high + 1))
        errors, prescale = check("pairs", folder, header, netlist, vdd, period, words,
                                 lambda edge: pair_changes(edge, words, period), True)
        figures["pair_errors"] = errors
        figures["prescaler_errors"] = prescale

    # modulator streams, updates on the reference falling edge
    if "stream" in runs:
        stream = 0
        for k in (int(text) for text in args.ks.split(",")):
            period = 1 / (REF_HZ * (STREAM_N + k / 509))
            ratios = [int(STREAM_N + y) for y in output(k, args.cycles)]
            chunks = -(-len(ratios) // CHUNK_CYCLES)
            size = -(-len(ratios) // chunks)
            for index in range(chunks):
                words = ratios[index * size:(index + 1) * size]
                name = "stream_k%d_%d" % (k, index)
                errors, _ = check(name, folder, header, netlist, vdd, period, words,
                                  lambda edge: stream_changes(edge, words, period, 1 / REF_HZ),
                                  trtol=STREAM_TRTOL)
                stream += errors
        figures["stream_errors"] = stream

    if "pairs" in runs and "stream" in runs:
        figures["ratio_errors"] = figures["pair_errors"] + figures["stream_errors"]

    # supply current at 1 GHz
    if "supply" in runs:
        figures.update(supply(folder, header, netlist, vdd))

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))


def run():
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print("divider: %s" % error, file=sys.stderr)
        sys.exit(1)
