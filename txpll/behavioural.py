# Behavioural loop bench
import argparse
import resource
import sys

import numpy as np

from txpll import cosim, measure, ngspice
from txpll.model import loop

ROOT = ngspice.ROOT

FOLDER = ROOT / "build" / "dev" / "behav"
VDD = 1.8
CYCLES = 400
PRESET_OFFSET_V = -0.050
PHASE_ERROR_S = 1e-9
STEPS_PER_CYCLE = 50
RESET_DELAY_S = 200e-12
GATE_DELAY_S = 1e-12
EDGE_S = 10e-12
SETTLE_TOLERANCE_HZ = 1e6
SETTLE_WINDOW = 10
LOCK_WINDOW = 100
DRIFT_WINDOW_S = 0.5e-6

# The modulator leaves reset at ratio 9 whatever N is and keeps it until its
# first falling edge, so the divider's second cycle uses 9 in every run.
RESET_RATIO = 9


def bits(value, width=4):
    return [(value >> index) & 1 for index in range(width)]


def first_division(p, preset, phase_error):
    """Initial ring phase and counter state that put the first divider edge at one period plus PHASE_ERROR.

    The ring's rising edges fall on whole cycles of v(phi). The phase is kept at
    least a quarter cycle from an edge, so the first sample is not on the threshold.
    """
    frequency = p.f0 + p.kvco * (preset - p.v0)
    cycles = frequency * (p.period + phase_error)
    edge = int(np.ceil(cycles + 0.25))
    phase = edge - cycles
    count = edge - int(np.ceil(phase)) + 1
    if not 2 <= count <= 15:
        raise ValueError("first division of %d ring cycles does not fit the counter" % count)
    return phase, count


def ratio_source(p, folder, modulator):
    """Lines that drive the digital ratio bits r0..r3, from the reference model or from the RTL."""
    if modulator == "model":
        offsets = loop.modulator_output(p.k, CYCLES + 2)
        rows = ["0 " + " ".join("%ds" % b for b in bits(RESET_RATIO))]
        for index, offset in enumerate(offsets):
            moment = (index + 1.5) * p.period + GATE_DELAY_S
            rows.append("%.6e " % moment + " ".join("%ds" % b for b in bits(p.n + int(offset))))
        (folder / "ratio.txt").write_text("\n".join(rows) + "\n")
        return ["aratio [r0 r1 r2 r3] ratio_file",
                ".model ratio_file d_source(input_file=\"ratio.txt\")"]
    nodes = ["mash%d" % bit for bit in range(4)]
    lines = list(cosim.modulator(folder, p.n, p.k, "ref", nodes[::-1], vdd=VDD))
    lines.append("aratio [%s] [r0 r1 r2 r3] bridge_in" % " ".join(nodes))
    return lines


def divider_tables():
    """LUT strings for the loadable down-counter, inputs q0..q3 then r0..r3 (first input is the LSB)."""
    following = [[] for _ in range(4)]
    for index in range(256):
        count, ratio = index & 15, index >> 4
        state = ratio if count <= 1 else count - 1
        for bit in range(4):
            following[bit].append(str((state >> bit) & 1))
    terminal = "".join("1" if count <= 1 else "0" for count in range(16))
    return ["".join(table) for table in following], terminal


def deck(p, preset, phase_error, ratio_lines, steps=STEPS_PER_CYCLE):
    period = p.period
    step = 1.0 / (steps * p.target)
    phase, count = first_division(p, preset, phase_error)
    following, terminal = divider_tables()
    delays = "rise_delay=%g fall_delay=%g" % (GATE_DELAY_S, GATE_DELAY_S)
    flop = "d_dff(clk_delay=%g set_delay=%g reset_delay=%g %s" % (GATE_DELAY_S, GATE_DELAY_S, GATE_DELAY_S, delays)
    lines = [
        "* trueprime-txpll behavioural loop, N = %d, k = %d" % (p.n, p.k),
        "",
        "* reference crossing mid-rail at each whole period",
        "vref ref 0 pulse(0 %g %g %g %g %g %g)" % (VDD, period - EDGE_S / 2, EDGE_S, EDGE_S, period / 2 - EDGE_S, period),
        "aref [ref] [refd] bridge_in",
        ".model bridge_in adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)"
        % (VDD / 2, VDD / 2, GATE_DELAY_S, GATE_DELAY_S),
        ".model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=%g t_fall=%g)" % (EDGE_S, EDGE_S),
        "",
        "* modulator",
        *ratio_lines,
        "",
        "* detector with reset delay",
        "apull one pullup",
        ".model pullup d_pullup(load=1e-15)",
        "aup one refd NULL reset up upb pfd_flop",
        "adn one divd NULL reset dn dnb pfd_flop",
        ".model pfd_flop %s ic=0)" % flop,
        "areset [up dn] reset reset_and",
        ".model reset_and d_and(rise_delay=%g fall_delay=%g)" % (RESET_DELAY_S, GATE_DELAY_S),
        "",
        "* pump",
        "apump [up dn] [upa dna] bridge_out",
        "bcp 0 vcp i=%g*(v(upa)-v(dna))" % p.icp,
        "",
        "* filter",
        "c2 vcp 0 %g" % p.c2,
        "r1 vcp vc1 %g" % p.r1,
        "c1 vc1 0 %g" % p.c1,
        "r3 vcp vctrl %g" % p.r3,
        "c3 vctrl 0 %g" % p.c3,
        "",
        "* ring as a phase integrator, v(phi) in cycles",
        "bfreq 0 phi i=1e-12*(%g+%g*(v(vctrl)-%g))" % (p.f0, p.kvco, p.v0),
        "cphi phi 0 1e-12",
        "bring ring 0 v=%g+%g*tanh(4*sin(2*pi*v(phi)))" % (VDD / 2, VDD / 2),
        "aring [ring] [ringd] bridge_in",
        "",
        "* divider: a down-counter that reloads from r0..r3 on its own output edge",
    ]
    for bit in range(4):
        lines.append("acount%d next%d ringd NULL NULL q%d qb%d count_ic%d" % (bit, bit, bit, bit, (count >> bit) & 1))
        lines.append("anext%d [q0 q1 q2 q3 r0 r1 r2 r3] next%d next%d_table" % (bit, bit, bit))
        lines.append(".model next%d_table d_lut(table_values=\"%s\" %s)" % (bit, following[bit], delays))
    lines += [
        ".model count_ic0 %s ic=0)" % flop,
        ".model count_ic1 %s ic=1)" % flop,
        "aterminal [q0 q1 q2 q3] terminal terminal_table",
        ".model terminal_table d_lut(table_values=\"%s\" %s)" % (terminal, delays),
        "aout terminal ringd NULL NULL divd divb count_ic0",
        "",
        "* edges for measurement",
        "aedges [refd divd] [refa diva] bridge_out",
        "",
        ".ic v(vcp)=%.6f v(vc1)=%.6f v(vctrl)=%.6f v(phi)=%.6f" % (preset, preset, preset, phase),
        ".tran %g %g 0 %g" % (step, CYCLES * period, step),
        ".control",
        "run",
        "wrdata behav.txt v(vctrl) v(phi) v(refa) v(diva)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_figures(p, waves):
    time = waves["time"]
    stop = time[-1]
    ref_edges = measure.crossings(time, waves["ref"], 0.5, "rise")
    div_edges = measure.crossings(time, waves["div"], 0.5, "rise")
    moments = p.period * np.arange(1, CYCLES + 1)
    if moments[-1] > stop * (1 + 1e-9):
        raise measure.MeasureError("run ends at %g s before the last reference edge" % stop)
    frequency = np.diff(np.interp(moments, time, waves["phi"])) / p.period
    ref_edges = ref_edges[ref_edges < stop - p.period / 2]
    errors = loop.phase_errors(ref_edges, div_edges)[-LOCK_WINDOW:]
    late = measure.window_mean(time, waves["vctrl"], stop - DRIFT_WINDOW_S, stop)
    early = measure.window_mean(time, waves["vctrl"], stop - 2 * DRIFT_WINDOW_S, stop - DRIFT_WINDOW_S)
    return summary(p, moments[:-1], frequency, errors, late - early, late)


def model_figures(p, run):
    cycles_per_window = int(round(DRIFT_WINDOW_S / p.period))
    late = run.vctrl[-cycles_per_window:].mean()
    early = run.vctrl[-2 * cycles_per_window:-cycles_per_window].mean()
    return summary(p, run.time, run.frequency, run.phase_error[-LOCK_WINDOW:], late - early, late)


def summary(p, time, frequency, errors, drift, final):
    if errors.size != LOCK_WINDOW:
        raise measure.MeasureError("%d phase errors in the lock window, need %d" % (errors.size, LOCK_WINDOW))
    return {
        "phase_error_max_ns": float(np.max(np.abs(errors - errors.mean()))) * 1e9,
        "phase_error_mean_ns": float(errors.mean()) * 1e9,
        "vctrl_drift_mv": abs(drift) * 1e3,
        "vctrl_final_v": final,
        "settle_us": loop.settling_time(time, frequency, p.target, SETTLE_TOLERANCE_HZ, SETTLE_WINDOW) * 1e6,
        "peak_deviation_mhz": loop.peak_deviation(frequency, p.target, 1) / 1e6,
        "first_frequency_mhz": frequency[0] / 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="closed loop with behavioural blocks at tt")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--k", type=int, default=254)
    parser.add_argument("--modulator", choices=("cosim", "model"), default="cosim",
                        help="RTL modulator through d_cosim, or its Python reference model as a ratio file")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps per ring cycle")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args()

    p = loop.LoopParameters(n=args.n, k=args.k)
    preset = p.v_lock + PRESET_OFFSET_V
    folder = args.folder / ("n%d_k%d_%s" % (p.n, p.k, args.modulator))
    folder.mkdir(parents=True, exist_ok=True)
    print("behavioural loop: N = %d, k = %d, target %.4f MHz, v(ctrl) preset %.4f V (locked %.4f V),"
          " phase error %.1f ns, %d cycles, modulator from %s"
          % (p.n, p.k, p.target / 1e6, preset, p.v_lock, PHASE_ERROR_S * 1e9, CYCLES, args.modulator))

    # run the deck
    text = deck(p, preset, PHASE_ERROR_S, ratio_source(p, folder, args.modulator), args.steps)
    print("running ngspice in %s at %d steps a ring cycle" % (folder, args.steps))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(text, folder, "behav", cpu_limit_s=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    waves = ngspice.read_wrdata(folder / "behav.txt", ["vctrl", "phi", "ref", "div"])
    deck_result = deck_figures(p, waves)
    deck_result["cpu_s"] = cpu
    deck_result["time_points"] = waves["time"].size

    # run the model from the same start
    print("running the sampled model for %d cycles" % (CYCLES - 1))
    run = loop.simulate(p, PRESET_OFFSET_V, PHASE_ERROR_S, CYCLES - 1, reset_offset=RESET_RATIO - p.n)
    model_result = model_figures(p, run)

    # compare
    for name, value in deck_result.items():
        print("deck_%s = %.6g" % (name, value))
    for name, value in model_result.items():
        print("model_%s = %.6g" % (name, value))
    errors = {}
    for name in ("settle_us", "peak_deviation_mhz"):
        errors[name] = (model_result[name] - deck_result[name]) / deck_result[name] * 100
        print("model_error_%s_pct = %.3g" % (name.rsplit("_", 1)[0], errors[name]))
    print("model_error_pct = %.3g" % max(abs(value) for value in errors.values()))

