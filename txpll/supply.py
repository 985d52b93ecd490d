# Supply ripple bench
import dataclasses
import math
import sys

import numpy as np

from txpll import blocks, calibration, ngspice, ring
from txpll import measure as waveform
from txpll.model import fit, loop
from txpll.model.blocks import BlockData

N_INT = 8
K_FRAC = 254
TARGET_HZ = calibration.REFERENCE_HZ * (N_INT + K_FRAC / calibration.MODULUS)
RIPPLE_HZ = 10e6
RIPPLE_PP_V = 20e-3
SOURCE_OHM = 0.5
LOGIC_OHM = 50
TIE_OHM = 1000
RSHUNT_OHM = 1e9

# Step of the ripple run, 40 a cycle at the lock frequency. At tt, 50 a cycle moved the jitter
# by about 2% and the ring by 0.06%, against a fit spread of about 25%.
STEPS_PER_CYCLE = 40
ENABLE_S = 1e-9
SETTLE_S = 0.15e-6
RIPPLE_CYCLES = 2
LEAST_CYCLES = 2
FREQUENCY_TOLERANCE = 0.02
ATTEMPTS = 2

# Stop a stuck ripple run at three times the slowest seen (177 CPU-s on a loaded host) on a host
# 1.73 times slower
RIPPLE_CPU_LIMIT_S = 920
EDGE_S = 50e-12

# Short run without ripple that finds the regulated ring's own lock voltage. It leaves the idle
# pump out, which cost half of its CPU and moved the ring by 0.01% at ff_cold.
PRESET_STOP_S = 0.09e-6
PRESET_WINDOW_S = 30e-9
PRESET_STEPS_PER_CYCLE = 40
PRESET_CPU_LIMIT_S = 110

# Band table of the loop fit, from short runs: the shaping factor reads the ring's gain, and the
# preset run moves v(ctrl) to the regulated ring's own lock point. Against the 20 ns, 10 ps
# runs of the model bench's table these moved the shaping factor by under 0.1%. The frequency
# is taken after the ring's first cycles, which run up to 1.5% slow at the top of band 7.
BAND_STOP_S = 15e-9
BAND_SETTLE_S = 6.5e-9
BAND_STEP_S = 20e-12
BAND_CYCLES = 3
BAND_CPU_LIMIT_S = 320

# Pump run at the calibration outcomes' codes alone, with the model bench's allowance
PUMP_CPU_LIMIT_S = 240

# Current of every code while the calibration outcomes are found, which read no pump current
CHOICE_CURRENT_A = 40e-6

# Regulator tail device and its operating-point probes
TAIL = "m.xreg.xm4.msky130_fd_pr__nfet_01v8"
TAIL_PROBES = ["@%s[vds]" % TAIL, "@%s[vdsat]" % TAIL]
PROBES = ["v(out)", "v(vdd)", "v(vreg)", "v(vctrl)"] + TAIL_PROBES
VECTORS = ["out", "vdd", "vreg", "vctrl", "tail_vds", "tail_vdsat"]

# Wire loads of the core between these blocks
WIRES = {"vref": 8e-15, "vreg": 20e-15, "vctrl": 5e-15, "out": 15e-15}

# Inputs on the ring's output: divider, prescaler and output buffer
RING_LOADS = 3


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# Ripple deck

def tie(name, level):
    """Static logic input held to vdd or vss through a register's output resistance, so a high level carries the ripple."""
    return "r%s %s %s %d" % (name, name, "vdd" if level else "0", TIE_OHM)


def ripple_deck(header, netlist, vdd, band, code, control, stop, step, ripple_pp=RIPPLE_PP_V, pump=True):
    """Bias, regulator and ring with its input loads, pump idle and filter charged to CONTROL, ripple on vdd.

    Without PUMP the filter alone holds CONTROL.
    """
    lines = ngspice.deck_head("* regulator and ring supply ripple", header, netlist)

    # Supply with ripple through its source impedance
    lines.append("vsupply supply 0 dc %g sin(%g %g %g 0 0 0)" % (vdd, vdd, ripple_pp / 2, RIPPLE_HZ))
    lines.append("rsupply supply vdd %g" % SOURCE_OHM)

    # Logic inputs from the register block
    lines.append(tie("en", 1))
    static = {"band": bits(band, 3), "icp": bits(code, calibration.CODE_BITS), "cal": [0, 0]}
    for group, values in static.items():
        lines.extend(tie("%s%d" % (group, index), level) for index, level in enumerate(values))
    lines.extend(tie(name, level) for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)))

    # Enable the ring through a kit buffer after the operating point, so it starts from its reset
    # state and not from the balanced point that the operating point finds
    lines.append("venring enring_in 0 pwl(0 0 %g 0 %g %g)" % (ENABLE_S, ENABLE_S + EDGE_S, vdd))
    lines.append("renring enring_in enring_drive %d" % LOGIC_OHM)
    lines.append("xbuf_enring enring_drive 0 0 vdd vdd enring sky130_fd_sc_hd__buf_2")

    # Bias and ring supply
    lines.append("xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias")
    lines.append("xreg vdd 0 en vref ib_reg vreg txpll_reg")

    # Idle pump and its filter
    if pump:
        lines.append("xcp vdd 0 en up upb dn dnb vref ib_cp ib_amp %s cal0 cal1 vcp vc1 txpll_cp"
                     % calibration.CODE_PINS)
    lines.append("xlf vcp vc1 vctrl 0 txpll_lf")

    # Ring with the input stand-ins of the divider, prescaler and buffer on its output. The
    # switching divider and prescaler took two thirds of the run's CPU and moved neither the ring's
    # frequency (0.001%) nor its supply gain by more than about 4%.
    lines.append("xvco vdd vreg 0 enring vctrl band0 band1 band2 out txpll_vco")
    for index in range(RING_LOADS):
        lines.extend(line.format("", index) for line in ring.LOAD)
    for node, capacitance in WIRES.items():
        lines.append("cw_%s %s 0 %g" % (node, node, capacitance))

    # Charge the filter to the lock voltage
    lines.append(".ic v(vcp)=%.4f v(vc1)=%.4f v(vctrl)=%.4f" % (control, control, control))

    # Shunt every node through 1 Gohm, as in the decks of the whole core. Each filter node then
    # leaks under 1 nA, which moves v(ctrl) by well under 1 mV in the run.
    lines.append(".options rshunt=%g" % RSHUNT_OHM)
    lines.append(".options klu method=trap")
    lines.append(".save %s" % " ".join(PROBES))
    lines.append(".tran %g %g 0 %g" % (step, stop, step))
    lines.append(".control\nrun\nwrdata ripple.txt %s\n.endc\n.end\n" % " ".join(PROBES))
    return "\n".join(lines)


# Measurements

def edge_frequency(time, wave, level):
    """Instantaneous frequency from each pair of rising edges, at the middle of that period."""
    edges = waveform.crossings(time, wave, level, "rise")
    if edges.size < 3:
        raise waveform.MeasureError("%d rising edges, need 3 or more" % edges.size)
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise waveform.MeasureError("rising edges out of order")
    return 0.5 * (edges[:-1] + edges[1:]), 1.0 / periods


def ripple_component(times, values, frequency, start, stop, least_cycles=LEAST_CYCLES):
    """Peak-to-peak size and mean of the sine at FREQUENCY in VALUES from START to STOP.

    A quadratic trend is fitted with the sine, so a slow drift of the operating
    point does not leak into it.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise waveform.MeasureError("times and values must be equal 1-D arrays")
    if not (frequency > 0 and stop > start):
        raise waveform.MeasureError("frequency and window must be positive")
    if (stop - start) * frequency < least_cycles * (1 - 1e-9):
        raise waveform.MeasureError("window holds %.2f cycles of %g Hz, need %d"
                                    % ((stop - start) * frequency, frequency, least_cycles))
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 8 * least_cycles:
        raise waveform.MeasureError("%d samples in the window" % np.count_nonzero(inside))
    if times[inside][0] - start > 0.1 / frequency or stop - times[inside][-1] > 0.1 / frequency:
        raise waveform.MeasureError("samples do not span %g..%g s" % (start, stop))
    t, v = times[inside], values[inside]
    if not np.all(np.isfinite(v)):
        raise waveform.MeasureError("values hold NaN or infinity")
    span = (t - start) / (stop - start)
    angle = 2 * math.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), span, span ** 2, np.sin(angle), np.cos(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < basis.shape[1]:
        raise waveform.MeasureError("ripple fit is degenerate")
    return 2 * math.hypot(coefficients[3], coefficients[4]), float(np.mean(v))


def uniform(time, wave, start, stop, count):
    """WAVE resampled on COUNT even steps from START to STOP, so the fit weighs every instant alike."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise waveform.MeasureError("window %g..%g s lies outside %g..%g s" % (start, stop, time[0], time[-1]))
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, np.asarray(wave, dtype=float))


def time_deviation_pp(frequency_pp, f0, ripple_hz):
    """Peak-to-peak time deviation of a ring whose frequency swings FREQUENCY_PP at RIPPLE_HZ."""
    for name, value in (("frequency deviation", frequency_pp), ("ring frequency", f0), ("ripple", ripple_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise waveform.MeasureError("%s %r is not a finite number" % (name, value))
    if frequency_pp < 0 or f0 <= 0 or ripple_hz <= 0:
        raise waveform.MeasureError("deviation must not be negative, ring frequency and ripple must be positive")
    return frequency_pp / (f0 * 2 * math.pi * ripple_hz)


def error_transfer(params, frequency):
    """|1 / (1 + L)| of the sampled loop at FREQUENCY, the ring's noise transfer to the output."""
    gain = complex(loop.sampled_response(params, frequency))
    if not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
        raise waveform.MeasureError("open-loop gain at %g Hz is not finite" % frequency)
    return abs(1.0 / (1.0 + gain))


def worst_shaping(cases):
    """Case of largest shaping factor among (label, factor) pairs, the first of equals."""
    return fit.worst(cases, key=lambda case: -case[1])


def tail_margin(time, vds, vdsat, start, stop):
    """Smallest Vds - vdsat of the tail over START..STOP, with Vds and vdsat at that instant."""
    time = np.asarray(time, dtype=float)
    vds, vdsat = np.asarray(vds, dtype=float), np.asarray(vdsat, dtype=float)
    if not (time.shape == vds.shape == vdsat.shape):
        raise waveform.MeasureError("tail vectors differ in length")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise waveform.MeasureError("no tail samples in %g..%g s" % (start, stop))
    if not (np.all(np.isfinite(vds[inside])) and np.all(np.isfinite(vdsat[inside]))):
        raise waveform.MeasureError("tail Vds or vdsat holds NaN or infinity")
    if np.any(vdsat[inside] <= 0):
        raise waveform.MeasureError("tail vdsat is not positive")
    margin = vds[inside] - vdsat[inside]
    index = int(np.argmin(margin))
    return float(margin[index]), float(vds[inside][index]), float(vdsat[inside][index])


# Bench

def band_table(header, netlist, folder, vdd):
    """Band table {band: (controls, frequencies)} at the model bench's control points."""
    points = blocks.band_points(vdd)
    deck = ring.sweep_deck(header, netlist, vdd, points, stop=BAND_STOP_S, plates=False, step=BAND_STEP_S)
    ngspice.run(deck, folder, "bands", cpu_limit_s=BAND_CPU_LIMIT_S)
    table = {}
    for band in range(ring.BANDS):
        freqs = []
        for index in range(len(points)):
            waves = ngspice.read_wrdata(folder / ("point_%d_%d.txt" % (band, index)), ["out", "ireg"])
            freqs.append(waveform.frequency(waves["time"], waves["out"], vdd / 2, start=BAND_SETTLE_S,
                                           least_cycles=BAND_CYCLES))
        table[band] = (list(points), freqs)
        print("supply: band %d  %s MHz" % (band, " ".join("%.1f" % (freq / 1e6) for freq in freqs)), flush=True)
    ring.check_table(table)
    return table


def pump_deck(header, netlist, vdd, codes):
    """Operating points of the pump at CODES with up alone and then down alone, as in the model bench's pump run."""
    lines = ["* pump currents at the calibration codes", ".include %s" % header, ".include %s" % netlist]
    lines.extend(blocks.pump_lines(vdd, codes[0], True, False))

    lines.append(blocks.OPERATING_POINT)
    lines.append(".control")
    lines.extend(blocks.code_current_lines(vdd, codes))
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines)


def pump_currents(values, codes):
    """{code: (up, down)} in A, both positive, from the pump run's printed values."""
    return {code: tuple(blocks.printed_current(values, direction, code) for direction in ("up", "down"))
            for code in codes}


def measure_pump(header, netlist, folder, vdd, codes):
    codes = sorted(set(codes))
    if not codes:
        raise waveform.MeasureError("no pump codes to measure")
    log = ngspice.run(pump_deck(header, netlist, vdd, codes), folder, "pump", cpu_limit_s=PUMP_CPU_LIMIT_S)
    return pump_currents(ngspice.values(log), codes)


def ring_and_filter(header, netlist, folder, corner):
    """Ring bands and control input and the filter, the blocks that choose the calibration outcomes.

    The pump is measured later, at the outcomes' codes alone. The detector is not measured,
    because the sampled loop response leaves out its delay, so its delay and reset pulse
    stay zero. The ring's and pump's noise are not measured either, since no supply figure
    reads them, and their places hold zero. The pump currents here are CHOICE_CURRENT_A at
    every code, which neither the band search nor the trim reads.
    """
    vdd = corner["vdd"]
    table = timed("bands", corner, band_table, header, netlist, folder / "bands", vdd)
    cin = timed("cin", corner, blocks.measure_cin, header, netlist, folder / "cin", vdd)
    values, worst = timed("filter", corner, blocks.measure_filter, header, netlist, folder / "filter")
    codes = calibration.CODE_RANGE[1]
    return BlockData(corner=corner["name"], vdd=vdd, temp=corner["temp"], bands=table, cin=cin,
                     icp_up=[CHOICE_CURRENT_A] * codes, icp_down=[CHOICE_CURRENT_A] * codes,
                     pfd_delay=0.0, reset_pulse=0.0, ring_white=0.0, ring_flicker=0.0, pump_white=0.0,
                     pump_corner=0.0, notes={"filter_fit_error_pct": 100 * worst}, **values)


def timed(name, corner, action, *args):
    """Run one block measurement and print its CPU time."""
    print("supply: measure %s at %s" % (name, corner["name"]), flush=True)
    before = ngspice.cpu_seconds()
    result = action(*args)
    print("supply: %s took %.1f CPU-s" % (name, ngspice.cpu_seconds() - before), flush=True)
    return result


def with_pump(fitted, currents):
    """FITTED with the pump current measured at its own code."""
    up, down = currents[fitted.code]
    return dataclasses.replace(fitted, icp_up=up, icp_down=down,
                               params=dataclasses.replace(fitted.params, icp=0.5 * (up + down)))


def loop_shaping(fits):
    """Shaping factor at the ripple frequency for every calibration outcome, and the worst."""
    cases = []
    for fitted in fits:
        factor = error_transfer(fitted.params, RIPPLE_HZ)
        label = "band %d, code %d" % (fitted.band, fitted.code)
        print("supply: %s, v(ctrl) %.4f V, Kvco %.0f MHz/V, Icp %.2f uA: |1/(1 + L)| at %.0f MHz = %.4f"
              % (label, fitted.v_lock, fitted.kvco / 1e6, fitted.icp * 1e6, RIPPLE_HZ / 1e6, factor), flush=True)
        cases.append((label, factor))
    return worst_shaping(cases)


def ripple_run(header, netlist, folder, vdd, band, code, control, name):
    step = 1.0 / TARGET_HZ / STEPS_PER_CYCLE
    stop = SETTLE_S + RIPPLE_CYCLES / RIPPLE_HZ
    deck = ripple_deck(header, netlist, vdd, band, code, control, stop, step)
    ngspice.run(deck, folder / name, name, cpu_limit_s=RIPPLE_CPU_LIMIT_S)
    return ngspice.read_wrdata(folder / name / "ripple.txt", VECTORS), SETTLE_S, stop


def preset_frequency(header, netlist, folder, vdd, band, code, control):
    """Mean frequency of the regulated ring at CONTROL over the end of a short run without ripple."""
    step = 1.0 / TARGET_HZ / PRESET_STEPS_PER_CYCLE
    deck = ripple_deck(header, netlist, vdd, band, code, control, PRESET_STOP_S, step, ripple_pp=0.0, pump=False)
    ngspice.run(deck, folder / "preset", "preset", cpu_limit_s=PRESET_CPU_LIMIT_S)
    waves = ngspice.read_wrdata(folder / "preset" / "ripple.txt", VECTORS)
    return waveform.frequency(waves["time"], waves["out"], vdd / 2, start=PRESET_STOP_S - PRESET_WINDOW_S,
                              least_cycles=LEAST_CYCLES)


def ripple_figures(waves, vdd, start, stop):
    time = waves["time"]
    instants, frequency = edge_frequency(time, waves["out"], vdd / 2)
    frequency_pp, f0 = ripple_component(instants, frequency, RIPPLE_HZ, start, stop)
    count = int((stop - start) * RIPPLE_HZ * 200) + 1
    figures = {"f0": f0, "frequency_pp": frequency_pp}
    for name in ("vdd", "vreg", "vctrl"):
        grid, values = uniform(time, waves[name], start, stop, count)
        figures[name + "_pp"], figures[name + "_mean"] = ripple_component(grid, values, RIPPLE_HZ, start, stop)
    settled = waveform.window_mean(time, waves["vctrl"], start, start + 1 / RIPPLE_HZ)
    final = waveform.window_mean(time, waves["vctrl"], stop - 1 / RIPPLE_HZ, stop)
    figures["vctrl_drift"] = final - settled
    figures["tail"] = tail_margin(time, waves["tail_vds"], waves["tail_vdsat"], start, stop)
    return figures


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    target = TARGET_HZ
    print("supply: corner %s, %g V, %g C; %.0f mV pp at %.0f MHz through %g ohm; lock at N %d, k %d (%.2f MHz)"
          % (corner["name"], vdd, corner["temp"], RIPPLE_PP_V * 1e3, RIPPLE_HZ / 1e6, SOURCE_OHM, N_INT, K_FRAC,
             target / 1e6), flush=True)

    # Find every calibration outcome at N = 8, k = 254, then measure the pump at their codes
    data = ring_and_filter(header, netlist, folder / "blocks", corner)
    fits = fit.fit(data, N_INT, K_FRAC)
    currents = timed("pump", corner, measure_pump, header, netlist, folder / "blocks" / "pump", vdd,
                     [fitted.code for fitted in fits])
    fits = [with_pump(fitted, currents) for fitted in fits]

    # Shape by the worst calibration outcome
    shaping_label, shaping = loop_shaping(fits)

    # Lock where the sequencer's counts from phase 0 put the loop
    lock = fit.fit(data, N_INT, K_FRAC, phases=1)[0]
    print("supply: lock band %d, code %d, v(ctrl) %.4f V from the ring's band table"
          % (lock.band, lock.code, lock.v_lock), flush=True)

    # Move v(ctrl) to where the ring on its own regulator and load reaches the lock frequency
    frequency = preset_frequency(header, netlist, folder, vdd, lock.band, lock.code, lock.v_lock)
    control = lock.v_lock + (target - frequency) / lock.kvco
    print("supply: regulated ring %.2f MHz at %.4f V, so v(ctrl) %.4f V" % (frequency / 1e6, lock.v_lock, control),
          flush=True)

    # Run the ripple, and once more where the ring still misses the lock frequency
    for attempt in range(1, ATTEMPTS + 1):
        waves, start, stop = ripple_run(header, netlist, folder, vdd, lock.band, lock.code, control,
                                        "ripple%d" % attempt)
        figures = ripple_figures(waves, vdd, start, stop)
        error = figures["f0"] / target - 1
        print("supply: run %d at v(ctrl) %.4f V: ring %.2f MHz (%+.2f%% from lock), v(ctrl) moved %.3f mV"
              % (attempt, control, figures["f0"] / 1e6, 100 * error, 1e3 * figures["vctrl_drift"]), flush=True)
        if abs(error) <= FREQUENCY_TOLERANCE or attempt == ATTEMPTS:
            break
        control += (target - figures["f0"]) / lock.kvco
    if abs(error) > FREQUENCY_TOLERANCE:
        raise waveform.MeasureError("regulated ring runs %.2f MHz, %.1f%% from lock"
                                    % (figures["f0"] / 1e6, 100 * error))

    # Convert the frequency swing to time and shape it by the loop
    free = time_deviation_pp(figures["frequency_pp"], figures["f0"], RIPPLE_HZ)
    margin, vds, vdsat = figures["tail"]
    results = {
        "jitter_pp_ps": free * shaping * 1e12,
        "free_running_pp_ps": free * 1e12,
        "shaping_factor": shaping,
        "ring_supply_gain_mhz_per_v": figures["frequency_pp"] / figures["vdd_pp"] / 1e6,
        "frequency_pp_mhz": figures["frequency_pp"] / 1e6,
        "vdd_ripple_mv": figures["vdd_pp"] * 1e3,
        "vreg_ripple_mv": figures["vreg_pp"] * 1e3,
        "vctrl_ripple_mv": figures["vctrl_pp"] * 1e3,
        "regulator_rejection_db": 20 * math.log10(figures["vdd_pp"] / figures["vreg_pp"]),
        "vreg_v": figures["vreg_mean"],
        "ring_mhz": figures["f0"] / 1e6,
        "vctrl_v": control,
        "vctrl_drift_mv": figures["vctrl_drift"] * 1e3,
        "band": lock.band,
        "pump_code": lock.code,
        "tail_vds_margin_mv": margin * 1e3,
        "tail_vds_mv": vds * 1e3,
        "tail_vdsat_mv": vdsat * 1e3,
    }
    print("supply: shaped by the worst outcome (%s); the restorer's delay modulation is in the edges of out"
          % shaping_label, flush=True)
    for name, value in results.items():
        print("%s = %.6g" % (name, value), flush=True)


def run():
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasureError, fit.CalibrationError, OSError, ValueError) as error:
        print("supply: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        ngspice.print_cpu_time()
