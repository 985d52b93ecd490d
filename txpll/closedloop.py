# Closed-loop transistor bench
import resource
from pathlib import Path

import numpy as np

from txpll import cosim, measure, ngspice
from txpll.model import loop as model

ROOT = ngspice.ROOT
REFERENCE_HZ = 100e6
N_INT = 8
K_FRAC = 254
PRESET_OFFSET_V = -0.050
PHASE_ERROR_S = 1e-9
STOP_S = 1.4e-6
START_S = 15e-9
STEPS_PER_CYCLE = 50
CONTROL_POINTS = (0.6, 0.8, 1.0)
NOMINAL_GAIN_HZ_PER_V = 400e6
NOMINAL_CODE = 32
NOMINAL_N = 9


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def preamble(header, netlist, title, vdd):
    return "\n".join(ngspice.deck_head(title, header, netlist)
                     + ["vdd vdd 0 %g" % vdd, "vss vss 0 0", "ven en 0 %g" % vdd])


def ring_copy(name, band, control, vdd):
    """One ring on its own bias and regulator at a forced control voltage, loaded as in the core.

    The buffer and prescaler are the real cells. The divider's clock input is stood in
    for by one kit inverter of its first cell's input size, which keeps the many copies
    of this run light.
    """
    lines = ["* ring copy %s: band %d at %.3f V" % (name, band, control)]
    lines.append("xbias_{0} vdd vss en vref_{0} ibcp_{0} ibamp_{0} ibreg_{0} txpll_bias".format(name))
    lines.append("xreg_{0} vdd vss en vref_{0} ibreg_{0} vreg_{0} txpll_reg".format(name))
    lines.append("vbias_cp_{0} vdd ibcp_{0} 0".format(name))
    lines.append("vbias_amp_{0} vdd ibamp_{0} 0".format(name))
    lines.append("vctrl_{0} ctrl_{0} 0 %g".format(name) % control)
    band_nodes = []
    for index, level in enumerate(bits(band, 3)):
        lines.append("vband{1}_{0} band{1}_{0} 0 %g".format(name, index) % (level * vdd))
        band_nodes.append("band%d_%s" % (index, name))
    lines.append("xvco_{0} vdd vreg_{0} vss en ctrl_{0} {1} out_{0} txpll_vco".format(name, " ".join(band_nodes)))
    lines.append("xdivin_{0} vdd vss out_{0} divider_input".format(name))
    lines.append("xpre_{0} vdd vss out_{0} pre_{0} txpll_div16".format(name))
    lines.append("xbuf_{0} vdd vss out_{0} clk_{0} txpll_buf".format(name))
    lines.append("cser_{0} clk_{0} vss 50f".format(name))
    lines.append("cw_{0} out_{0} vss 15f".format(name))
    return lines


DIVIDER_INPUT = """.subckt divider_input vdd vss in
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw out vss 2f
.ends divider_input"""


def ring_frequencies(header, netlist, folder, vdd, points):
    """Frequency of each (band, control voltage) point on transistors at this corner."""
    names = ["p%d" % index for index in range(len(points))]
    deck = [preamble(header, netlist, "* ring points for the loop preset", vdd), DIVIDER_INPUT]
    for name, (band, control) in zip(names, points):
        deck.extend(ring_copy(name, band, control, vdd))
    stop = 30e-9
    deck.append(".ic %s" % " ".join("v(xvco_%s.n1)=0" % name for name in names))
    deck.append(".options klu reltol=2e-3")
    deck.append(".tran 20p %g 0 20p" % stop)
    deck.append(".control\nrun\nwrdata rings.txt %s\n.endc\n.end\n" % " ".join("v(out_%s)" % name for name in names))
    ngspice.run("\n".join(deck), folder, "rings", cpu_limit_s=300)
    waves = ngspice.read_wrdata(Path(folder) / "rings.txt", names)
    return [measure.frequency(waves["time"], waves[name], vdd / 2, start=stop / 2) for name in names]


def choose_band(frequencies, target):
    """Band whose frequency at 0.80 V is nearest the target."""
    errors = [abs(frequency - target) for frequency in frequencies]
    return int(np.argmin(errors))


def trim_code(gain_hz_per_v, n_int):
    """Pump code that holds Icp Kvco / N at its nominal value, clamped to 1..63."""
    if gain_hz_per_v <= 0:
        raise ValueError("ring gain must be positive, got %g" % gain_hz_per_v)
    code = round(NOMINAL_CODE * NOMINAL_GAIN_HZ_PER_V / gain_hz_per_v * n_int / NOMINAL_N)
    if not 1 <= code <= 63:
        raise ValueError("trim code %d lies outside 1..63" % code)
    return code


def locked_control(controls, frequencies, target):
    """Control voltage at which the band reaches the target, by linear interpolation."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("ring frequency does not rise with control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError("target %.1f MHz lies outside the band" % (target / 1e6))
    return float(np.interp(target, frequencies, controls))


def loop_deck(header, netlist, folder, vdd, band, code, preset, first_edge, stop):
    period = 1.0 / REFERENCE_HZ
    vco_period = 1.0 / (REFERENCE_HZ * (N_INT + K_FRAC / 509))
    step = vco_period / STEPS_PER_CYCLE
    lines = [preamble(header, netlist, "* trueprime-txpll closed loop", vdd)]
    lines.append(".include %s" % (ROOT / "spice" / "txpll_core.spice"))

    # reference through 50 ohm with 50 ps edges
    lines.append("vrefclk refclk 0 pulse(0 %g %g 50p 50p %g %g)" % (vdd, first_edge, period / 2 - 50e-12, period))
    lines.append("rref refclk ref 50")

    # static codes from the register block
    codes = {"band": bits(band, 3), "icp": bits(code, 6), "cal": [0, 0]}
    for group, values in codes.items():
        for index, level in enumerate(values):
            lines.append("v%s%d %s%d 0 %g" % (group, index, group, index, level * vdd))

    # modulator on the reference, ratio bits through kit buffers
    ratio_nodes = ["mash%d" % bit for bit in (3, 2, 1, 0)]
    lines.extend(cosim.modulator(folder, N_INT, K_FRAC, "ref", ratio_nodes, vdd=vdd))
    for index in range(4):
        lines.append("xratio%d mash%d vss vss vdd vdd r%d sky130_fd_sc_hd__buf_2" % (index, index, index))

    lines.append("xcore vdd vss ref en band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 cal0 cal1"
                 " r0 r1 r2 r3 clk_out pre_clk div_clk txpll_core")
    lines.append("cser clk_out vss 50f")
    lines.append("ccount pre_clk vss 5f")
    lines.append(".ic v(xcore.vcp)=%.4f v(xcore.vc1)=%.4f v(xcore.vctrl)=%.4f" % (preset, preset, preset))

    # Start the ring off its metastable point, which it would leave only on numerical noise
    lines.append(".ic v(xcore.xvco.n1)=0")
    lines.append(".save v(ref) v(div_clk) v(xcore.vctrl) i(vdd)")

    # Loosen reltol and chgtol to fit the run in its CPU budget. Against the defaults this
    # cuts the time by about 40% and moves divider edges by under 20 ps over 40 ns.
    lines.append(".options klu reltol=2e-3 chgtol=1e-13")
    lines.append(".tran %g %g 0 %g" % (step, stop, step))
    lines.append(".control\nrun\nwrdata loop.txt v(ref) v(div_clk) v(xcore.vctrl) i(vdd)\n.endc\n.end\n")
    return "\n".join(lines)


def phase_errors(time, reference, divided, level, start, strict=True):
    """Divider edge minus nearest reference edge, for each reference edge after START.

    STRICT refuses a window in which the two edge counts differ, which is a cycle slip.
    """
    ref_edges = measure.crossings(time, reference, level, "rise")
    div_edges = measure.crossings(time, divided, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size < 10 or div_edges.size < 10:
        raise measure.MeasureError("too few edges after %g s" % start)
    inside = div_edges[(div_edges >= ref_edges[0] - 5e-9) & (div_edges < ref_edges[-1] + 5e-9)]
    if strict and abs(inside.size - ref_edges.size) > 1:
        raise measure.MeasureError("%d divider edges against %d reference edges: the loop slips"
                                   % (inside.size, ref_edges.size))
    return model.phase_errors(ref_edges, div_edges)


def lock_figures(waves, vdd):
    time = waves["time"]
    stop = time[-1]
    window = 100 / REFERENCE_HZ
    errors = phase_errors(time, waves["ref"], waves["div"], vdd / 2, stop - window)
    late = measure.window_mean(time, waves["vctrl"], stop - 0.5e-6, stop)
    early = measure.window_mean(time, waves["vctrl"], stop - 1.0e-6, stop - 0.5e-6)
    supply = measure.window_mean(time, waves["ivdd"], stop - 1.0e-6, stop)
    return {
        "phase_error_max_ns": float(np.max(np.abs(errors - errors.mean()))) * 1e9,
        "phase_error_mean_ns": float(errors.mean()) * 1e9,
        "vctrl_drift_mv": abs(late - early) * 1e3,
        "vctrl_final_v": late,
        "power_mw": -supply * vdd * 1e3,
    }


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    target = REFERENCE_HZ * (N_INT + K_FRAC / 509)
    print("loop bench at %s: N = %d, k = %d, target %.2f MHz" % (corner["name"], N_INT, K_FRAC, target / 1e6))

    # pick the band at 0.80 V as the band search does
    print("measuring the eight bands at 0.80 V")
    at_centre = ring_frequencies(header, netlist, folder / "bands", vdd, [(band, 0.8) for band in range(8)])
    band = choose_band(at_centre, target)

    # measure the gain of that band as the trim does
    print("measuring band %d at %s V" % (band, ", ".join("%.2f" % v for v in CONTROL_POINTS)))
    tuning = ring_frequencies(header, netlist, folder / "gain", vdd, [(band, v) for v in CONTROL_POINTS])
    gain = (tuning[-1] - tuning[0]) / (CONTROL_POINTS[-1] - CONTROL_POINTS[0])
    code = trim_code(gain, N_INT)
    lock_v = locked_control(CONTROL_POINTS, tuning, target)
    preset = lock_v + PRESET_OFFSET_V
    print("band %d, gain %.0f MHz/V, pump code %d, locked v(ctrl) %.3f V, preset %.3f V"
          % (band, gain / 1e6, code, lock_v, preset))

    # find the divider's first edge from the preset state
    print("finding the divider's first edge")
    ngspice.run(loop_deck(header, netlist, folder, vdd, band, code, preset, 1e-6, START_S), folder, "start", cpu_limit_s=300)
    start = ngspice.read_wrdata(folder / "loop.txt", ["ref", "div", "vctrl", "ivdd"])
    first_div = measure.crossings(start["time"], start["div"], vdd / 2, "rise")
    if first_div.size == 0:
        raise measure.MeasureError("no divider edge within %g s of the start" % START_S)
    first_edge = first_div[0] + PHASE_ERROR_S
    print("first divider edge at %.3f ns, first reference edge at %.3f ns" % (first_div[0] * 1e9, first_edge * 1e9))

    # run the whole transistor loop
    print("running the closed loop for %.1f us" % (STOP_S * 1e6))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(loop_deck(header, netlist, folder, vdd, band, code, preset, first_edge, STOP_S), folder, "loop", cpu_limit_s=1500)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    waves = ngspice.read_wrdata(folder / "loop.txt", ["ref", "div", "vctrl", "ivdd"])
    figures = lock_figures(waves, vdd)

    figures.update({"band": band, "pump_code": code, "kvco_mhz_per_v": gain / 1e6,
                    "vctrl_lock_v": lock_v, "vctrl_preset_v": preset, "cpu_s": cpu})
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))

