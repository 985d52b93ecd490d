# Block measurements for the loop model
import math
import resource
import sys
from pathlib import Path

import numpy as np

from txpll import blocks_ring, calibration, ngspice, ring, supplynoise
from txpll import measure as waveform
from txpll.model import fit
from txpll.model.blocks import BlockData
from txpll.model.noise import JITTER_CASES

CODES = calibration.CODE_RANGE[1]

OPERATING_POINT = blocks_ring.OPERATING_POINT

# Codes 1 to 7 and these anchors of each higher bit are measured, and every other code of a bit's
# range is built from the code below it plus that bit's share interpolated between the anchors.
# Against every code of the lower half measured (ff_cold, schematic) no code moved by more than
# 8e-5 of its current, in 23 runs a direction against 68.
LOW_CODES = 7
ANCHORS = {8: (8, 12, 15), 16: (16, 24, 31), 32: (32, 40, 48, 56, 63), 64: (64, 80, 96, 112, 127)}
CONTROL = 0.80
LOCK_HZ = 850e6

# Run each band point for 14 ns at 20 ps steps, the ring enabled at the start. Against 20 ns at 10 ps,
# enabled after 1 ns, this reads every frequency within 0.15% and every 0.60 to 1.00 V secant within
# 0.5% (tt, ss_hot) in a third of the CPU time.
BAND_STOP_S = 14e-9
BAND_SETTLE_S = 5.5e-9
BAND_ENABLE_S = 50e-12
BAND_STEP_S = 20e-12
BAND_LEAST_CYCLES = 3

# Run each band above the first for five periods of the band below after BAND_SETTLE_S, at most
# BAND_STOP_S. This read every frequency within 0.05% of the full runs (ff_cold) in 78% of their time.
BAND_WINDOW_CYCLES = 5

# Ramp the ring's control input at 20 ps steps, which reads its capacitance within 0.01% of 10 ps
# steps (tt) in 58% of the iterations
CIN_STEP_S = 20e-12

SENSE_OHM = 10.0
EDGE_S = 50e-12
SOURCE_OHM = 50
REFERENCE_HZ = 100e6
LEAD_S = 1e-9
PFD_STOP_S = 19e-9
PFD_STEP_S = 20e-12
PFD_FIRST_S = 5e-9
PFD_EDGE = 1
PUMP_NOISE_CODE = 32
PUMP_NOISE_SWEEP = "dec 5 1e3 1e8"
FILTER_SWEEP = "dec 10 1e3 1e9"
NOMINAL_FILTER = {"r1": 7.5e3, "c1": 61e-12, "c2": 1.9e-12, "r3": 17.5e3, "c3": 0.57e-12}
FILTER_NAMES = ("r1", "c1", "c2", "r3", "c3")
OFFSET_HZ = 1e6

# The fractional-spur bench's errors less the two at 50 ps, which moved the quantisation jitter by
# under 0.2% at tt, ss_hot and ff_cold and cost a seventh of the run. Leaving out the pair at 20 ps as
# well cut a sixth more, but moved the charge step by 0.2 ps (3% at tt, 21% at ff_cold), because the pump's
# tail carries each event's charge into the next.
CHARGE_ERRORS_S = tuple(value * 1e-9 for value in (-2.4, -1, -0.3, -0.1, -0.02, 0, 0.02, 0.1, 0.3, 1, 2.4))


def code_levels(code, vdd):
    if not 0 <= code <= CODES:
        raise ValueError("pump code %r lies outside 0..%d" % (code, CODES))
    return [vdd * ((code >> bit) & 1) for bit in range(calibration.CODE_BITS)]


def measured_codes():
    """Codes 1 to LOW_CODES and the anchors of every higher bit, in rising order."""
    return list(range(1, LOW_CODES + 1)) + [code for bit in sorted(ANCHORS) for code in ANCHORS[bit]]


# Band table

def band_points(vdd):
    """Pump window edges, the trim's 0.60 and 1.00 V and the band search's 0.80 V."""
    low, high = ring.WINDOW_LOW, vdd - ring.WINDOW_HEADROOM
    return sorted({round(low, 4), 0.60, CONTROL, 1.00, round(high, 4)})


def band_deck(header, netlist, vdd):
    """One ring at band 0 and 0.80 V, to be run by band_commands."""
    lines = ["* ring band table", ".include %s" % header, ".include %s" % netlist]
    for line in ring.ring_lines("", vdd, 0, "dc %g" % CONTROL):
        lines.append("ven ens 0 pwl(0 0 %g %g)" % (BAND_ENABLE_S, vdd) if line.startswith("ven ") else line)
    lines.append(".options klu")
    lines.append(OPERATING_POINT)
    lines.extend([".end", ""])
    return "\n".join(lines)


def band_commands(vdd, band, runs):
    """Commands that run BAND for each (index, control, stop time) of RUNS."""
    lines = []
    for index, control, stop in runs:
        lines.extend("alter vband%d dc=%g" % (bit, level) for bit, level in enumerate(ring.band_levels(band, vdd)))
        lines.append("alter vctrl dc=%g" % control)
        lines.append("tran %g %g 0 %g" % (BAND_STEP_S, stop, BAND_STEP_S))
        lines.append("wrdata band_%d_%d.txt v(out) i(vreg)" % (band, index))
        lines.append("destroy all")
    return lines


def band_stops(below, count):
    """Stop time of each of COUNT points from the frequencies of the band below, BAND_STOP_S without them."""
    if below is None:
        return [BAND_STOP_S] * count
    if len(below) != count or not all(math.isfinite(freq) and freq > 0 for freq in below):
        raise waveform.MeasureError("band below runs at %s Hz" % list(below))
    return [min(BAND_STOP_S, BAND_SETTLE_S + BAND_WINDOW_CYCLES / freq) for freq in below]


def band_point(folder, vdd, band, index):
    """Frequency and mean vreg current of one band run."""
    waves = ngspice.read_wrdata(folder / ("band_%d_%d.txt" % (band, index)), ["out", "ireg"])
    first, last = whole_cycles(waves["time"], waves["out"], vdd / 2)
    frequency = waveform.frequency(waves["time"], waves["out"], vdd / 2, start=BAND_SETTLE_S,
                                   least_cycles=BAND_LEAST_CYCLES)
    return frequency, -waveform.window_mean(waves["time"], waves["ireg"], first, last)


def measure_bands(header, netlist, folder, vdd):
    """Band table {band: (controls, frequencies)} and the ring's vreg current at each point.

    A band normally runs faster than the one below it, so five of the lower band's
    periods hold five of its own. A point whose shorter run holds too few cycles
    runs again for BAND_STOP_S.
    """
    points = band_points(vdd)
    folder = Path(folder)
    spice = ngspice.Interactive(band_deck(header, netlist, vdd), folder, "bands", cpu_limit_s=300)
    table, currents = {}, {}
    below = None
    try:
        for band in range(ring.BANDS):
            stops = band_stops(below, len(points))
            spice.send(band_commands(vdd, band, zip(range(len(points)), points, stops)), "band %d" % band)
            results = []
            for index, control in enumerate(points):
                try:
                    results.append(band_point(folder, vdd, band, index))
                except waveform.MeasureError:
                    if stops[index] >= BAND_STOP_S:
                        raise
                    print("blocks: band %d at %.2f V holds too few cycles in %.1f ns, run again for %.1f ns"
                          % (band, control, stops[index] * 1e9, BAND_STOP_S * 1e9), flush=True)
                    stops[index] = BAND_STOP_S
                    spice.send(band_commands(vdd, band, [(index, control, BAND_STOP_S)]),
                               "band %d at %.2f V" % (band, control))
                    results.append(band_point(folder, vdd, band, index))
            freqs, amps = (list(values) for values in zip(*results))
            table[band] = (list(points), freqs)
            currents[band] = amps
            below = freqs
            print("blocks: band %d  %s MHz, runs of %s ns"
                  % (band, " ".join("%.1f" % (freq / 1e6) for freq in freqs),
                     " ".join("%.1f" % (stop * 1e9) for stop in stops)), flush=True)
    finally:
        spice.close()
    ring.check_table(table)
    return table, currents


def whole_cycles(time, wave, level):
    """First and last rising edges of a band run after BAND_SETTLE_S."""
    edges = waveform.crossings(time, wave, level, "rise")
    edges = edges[edges >= BAND_SETTLE_S]
    if edges.size < BAND_LEAST_CYCLES + 1:
        raise waveform.MeasureError("%d rising edges after %g s, need %d" % (edges.size, BAND_SETTLE_S,
                                                                             BAND_LEAST_CYCLES + 1))
    return edges[0], edges[-1]


def lock_point(table, target=LOCK_HZ):
    """Band nearest TARGET at 0.80 V and the control voltage at which it reaches TARGET."""
    centres = []
    for band in range(ring.BANDS):
        controls, freqs = table[band]
        centres.append(float(np.interp(CONTROL, controls, freqs)))
    band = int(np.argmin([abs(freq - target) for freq in centres]))
    controls, freqs = (np.asarray(values, float) for values in table[band])
    if np.any(np.diff(freqs) <= 0):
        raise waveform.MeasureError("band %d does not rise with control voltage" % band)
    control = float(np.clip(np.interp(target, freqs, controls), 0.60, 1.00))
    return band, control, float(np.interp(control, controls, freqs))


def current_gain(controls, freqs, currents, control):
    """(I/f) df/dI of the ring at CONTROL, from the table's neighbouring points."""
    controls, freqs, currents = (np.asarray(values, float) for values in (controls, freqs, currents))
    slope = np.gradient(freqs, currents)
    if not np.all(np.isfinite(slope)) or np.any(np.diff(currents) <= 0):
        raise waveform.MeasureError("ring current does not rise with control voltage")
    return float(np.interp(control, controls, slope * currents / freqs))


# Control input

def measure_cin(header, netlist, folder, vdd):
    ngspice.run(ring.ramp_deck(header, netlist, vdd, CIN_STEP_S), folder, "cin", cpu_limit_s=120)
    waves = ngspice.read_wrdata(folder / "ramp.txt", ["out_up", "ictrl_up", "out_down", "ictrl_down"])
    capacitance = ring.input_capacitance(waves, vdd / 2)
    if not capacitance > 0:
        raise waveform.MeasureError("ring control input reads %g F" % capacitance)
    return capacitance


# Pump

def pump_lines(vdd, code, up, down):
    """Pump on its own bias into a held v(ctrl) through a noiseless sense resistor, with the filter on."""
    lines = ["vdd vdd 0 %g" % vdd,
             "ven ens 0 %g" % vdd,
             "ren ens en %d" % SOURCE_OHM,
             "xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias",
             "vbias_reg vdd ib_reg 0"]
    for bit, level in enumerate(code_levels(code, vdd)):
        lines.append("vicp%d icp%d 0 %g" % (bit, bit, level))
    for name, state in (("up", up), ("upb", not up), ("dn", down), ("dnb", not down)):
        lines.append("v%s %ss 0 %g" % (name, name, vdd * state))
        lines.append("r%s %ss %s %d" % (name, name, name, SOURCE_OHM))
    lines.extend(["vcal0 cal0 0 0", "vcal1 cal1 0 0",
                  "xcp vdd 0 en up upb dn dnb vref ib_cp ib_amp %s cal0 cal1 vcp vc1 txpll_cp"
                  % calibration.CODE_PINS,
                  "xlf vcp vc1 vctrl 0 txpll_lf",
                  "vhold hold 0 dc %g ac 1" % CONTROL,
                  "rsense hold vcp %g noisy=0" % SENSE_OHM])
    return lines


def switch_alters(vdd, up, down):
    return ["alter v%s dc=%g" % (name, vdd * state)
            for name, state in (("up", up), ("upb", not up), ("dn", down), ("dnb", not down))]


def pump_deck(header, netlist, vdd):
    """Operating points at the measured codes with up alone and then down alone, and .noise with both on."""
    lines = ["* pump current and noise", ".include %s" % header, ".include %s" % netlist]
    lines.extend(pump_lines(vdd, 1, True, False))

    lines.append(OPERATING_POINT)
    lines.append(".control")
    lines.append("set sqrnoise")
    lines.append("set filetype=ascii")
    lines.extend(code_current_lines(vdd, measured_codes()))

    # Both switches on at the nominal code, as in every reference cycle in lock
    lines.extend(switch_alters(vdd, True, True))
    lines.extend("alter vicp%d dc=%g" % (bit, level)
                 for bit, level in enumerate(code_levels(PUMP_NOISE_CODE, vdd)))
    lines.append("op")
    lines.append("noise v(hold, vcp) vhold %s" % PUMP_NOISE_SWEEP)
    lines.append("setplot previous")
    lines.append("write pump_noise.raw frequency onoise_spectrum")
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines)


def code_current_lines(vdd, codes):
    """Control lines that print the pump current at CODES with up alone and then down alone."""
    lines = []
    for direction, up, down in (("up", True, False), ("down", False, True)):
        lines.extend(switch_alters(vdd, up, down))
        for code in codes:
            lines.extend("alter vicp%d dc=%g" % (bit, level) for bit, level in enumerate(code_levels(code, vdd)))
            lines.append("op")
            lines.append("echo icp_%s_%d = $&i(vhold)" % (direction, code))
            lines.append("destroy all")
    return lines


def printed_current(values, direction, code):
    """Pump current at CODE in A, positive, as code_current_lines printed it.

    Up current flows into the held node and down current out of it, so the sense
    source reads them with opposite signs.
    """
    name = "icp_%s_%d" % (direction, code)
    if name not in values:
        raise waveform.MeasureError("pump run printed no %s" % name)
    current = (1.0 if direction == "up" else -1.0) * values[name]
    if not (math.isfinite(current) and current > 0):
        raise waveform.MeasureError("%s = %r A is not a positive current" % (name, values[name]))
    return current


def pump_currents(values):
    """icp_up and icp_down for codes 1..127 in A, both positive, from the pump run's printed values.

    A code of bit B's range (B to 2B - 1) that
    the run did not measure takes the current of the code less B, plus bit B's share
    interpolated between its ANCHORS, so the lower bits keep their steps and each
    higher bit follows the mirror's compression.
    """
    tables = {}
    for direction in ("up", "down"):
        measured = {code: printed_current(values, direction, code) for code in measured_codes()}
        currents = [0.0] + [measured[code] for code in range(1, LOW_CODES + 1)]
        for bit in sorted(ANCHORS):
            anchors = ANCHORS[bit]
            shares = [measured[code] - currents[code - bit] for code in anchors]
            for code in range(bit, 2 * bit):
                currents.append(currents[code - bit] + float(np.interp(code, anchors, shares)))
        currents = currents[1:]
        steps = np.diff(currents)
        if np.any(steps <= 0):
            code = int(np.flatnonzero(steps <= 0)[0]) + 1
            raise waveform.MeasureError("pump %s current falls from code %d to %d" % (direction, code, code + 1))
        tables[direction] = currents
    return tables["up"], tables["down"]


def fit_flicker_corner(frequencies, psd):
    """White level and 1/f corner of a spectrum white (1 + corner / f)."""
    white, flicker = blocks_ring.fit_flicker_white(frequencies, psd)
    top = np.asarray(psd, float)[np.argmax(frequencies)]
    if not white > 0.01 * top:
        raise waveform.MeasureError("noise spectrum has no white floor below %g Hz" % np.max(frequencies))
    return white, flicker / white


def measure_pump(header, netlist, folder, vdd):
    log = ngspice.run(pump_deck(header, netlist, vdd), folder, "pump", cpu_limit_s=240)
    values = ngspice.values(log)
    up, down = pump_currents(values)
    mismatch = mismatch_pct(up, down)
    notes = {"pump_mismatch_pct_code32": mismatch[PUMP_NOISE_CODE - 1],
             "pump_mismatch_pct_worst": worst_mismatch(mismatch)}
    columns = blocks_ring.read_raw(folder / "pump_noise.raw")
    if "onoise_spectrum" not in columns or "frequency" not in columns:
        raise waveform.MeasureError("pump noise run wrote no output spectrum")
    white, corner = fit_flicker_corner(columns["frequency"], columns["onoise_spectrum"] / SENSE_OHM ** 2)
    return up, down, white, corner, notes


def mismatch_pct(up, down):
    """Up minus down over their mean at each code, in percent."""
    return [200 * (u - d) / (u + d) for u, d in zip(up, down)]


def worst_mismatch(mismatch):
    """Mismatch of the largest size, with its sign."""
    if len(mismatch) == 0 or not all(math.isfinite(value) for value in mismatch):
        raise waveform.MeasureError("pump mismatch holds no value or a non-finite one")
    return max(mismatch, key=abs)


# Filter

def filter_response(values, frequencies):
    """Input impedance at vcp and transimpedance to vctrl of the third-order filter."""
    r1, c1, c2, r3, c3 = (values[name] for name in FILTER_NAMES)
    s = 2j * math.pi * np.asarray(frequencies, float)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    z_in = 1 / admittance
    return z_in, z_in / (1 + s * r3 * c3)


def fit_filter(frequencies, z_in, z_transfer, start=None):
    """R1, C1, C2, R3 and C3 that fit both impedances, in relative complex error."""
    frequencies = np.asarray(frequencies, float)
    measured = [np.asarray(z_in, complex), np.asarray(z_transfer, complex)]
    if any(values.shape != frequencies.shape for values in measured) or frequencies.size < 10:
        raise waveform.MeasureError("filter fit needs ten or more points of both impedances")
    if not all(np.all(np.isfinite(values)) and np.all(values != 0) for values in measured):
        raise waveform.MeasureError("filter impedance holds NaN or zero")
    start = start or NOMINAL_FILTER

    def residuals(logs):
        values = dict(zip(FILTER_NAMES, np.exp(logs)))
        errors = [np.log(model / data) for model, data in zip(filter_response(values, frequencies), measured)]
        return np.concatenate([part for error in errors for part in (error.real, error.imag)])

    # Import scipy here, because the pump, spur and drawn-pump benches load this module for its decks
    from scipy.optimize import least_squares

    result = least_squares(residuals, np.log([start[name] for name in FILTER_NAMES]), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise waveform.MeasureError("filter fit did not converge: %s" % result.message)
    fitted = dict(zip(FILTER_NAMES, (float(value) for value in np.exp(result.x))))
    worst = float(np.max(np.abs(residuals(result.x))))
    return fitted, worst


def filter_deck(header, netlist):
    lines = ["* loop filter impedance", ".include %s" % header, ".include %s" % netlist,
             "xlf vcp vc1 vctrl 0 txpll_lf",
             "vdrive vcp 0 dc %g ac 1" % CONTROL,
             ".control",
             "ac %s" % FILTER_SWEEP,
             "let zin = -1 / i(vdrive)",
             "let ztr = v(vctrl) * zin",
             "wrdata filter.txt zin ztr",
             ".endc", ".end", ""]
    return "\n".join(lines)


def measure_filter(header, netlist, folder):
    ngspice.run(filter_deck(header, netlist), folder, "filter", cpu_limit_s=60)
    path = folder / "filter.txt"
    if not path.is_file():
        raise waveform.MeasureError("filter run wrote no impedance")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise waveform.MeasureError("%s: %d columns for two complex vectors" % (path, data.shape[1]))
    fitted, worst = fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
    if worst > 0.05:
        raise waveform.MeasureError("filter fit leaves a %.1f%% error" % (100 * worst))
    return fitted, worst


# Detector

def pfd_lines(name, vdd, lead):
    """Detector on its own pump, bias and filter, the reference leading the divider by LEAD."""
    period = 1 / REFERENCE_HZ
    first = PFD_FIRST_S
    return [
        "vref_{0} refs_{0} 0 pulse(0 %g %g %g %g %g %g)".format(name)
        % (vdd, first, EDGE_S, EDGE_S, period / 2 - EDGE_S, period),
        "rref_{0} refs_{0} ref_{0} %d".format(name) % SOURCE_OHM,
        "vdiv_{0} divs_{0} 0 pulse(0 %g %g %g %g %g %g)".format(name)
        % (vdd, first + lead, EDGE_S, EDGE_S, period / 2 - EDGE_S, period),
        "rdiv_{0} divs_{0} div_{0} %d".format(name) % SOURCE_OHM,
        "xpfd_{0} vdd 0 ref_{0} div_{0} pfden up_{0} upb_{0} dn_{0} dnb_{0} txpll_pfd".format(name),
        "xbias_{0} vdd 0 en vref_{0} ibcp_{0} ibamp_{0} ibreg_{0} txpll_bias".format(name),
        "vbias_reg_{0} vdd ibreg_{0} 0".format(name),
        "xcp_{0} vdd 0 en up_{0} upb_{0} dn_{0} dnb_{0} vref_{0} ibcp_{0} ibamp_{0} {1} "
        "0 0 vcp_{0} vc1_{0} txpll_cp".format(name, calibration.CODE_PINS),
        "xlf_{0} vcp_{0} vc1_{0} vctrl_{0} 0 txpll_lf".format(name),
        "vhold_{0} hold_{0} 0 %g".format(name) % CONTROL,
        "rhold_{0} hold_{0} vcp_{0} %g".format(name) % SENSE_OHM,
    ]


def pfd_deck(header, netlist, vdd):
    lines = ["* detector timing", ".include %s" % header, ".include %s" % netlist,
             "vdd vdd 0 %g" % vdd,
             "ven ens 0 %g" % vdd,
             "ren ens en %d" % SOURCE_OHM,
             "vpfden pfdens 0 pwl(0 0 2n 0 %g %g)" % (2e-9 + EDGE_S, vdd),
             "rpfden pfdens pfden %d" % SOURCE_OHM]
    for bit, level in enumerate(code_levels(PUMP_NOISE_CODE, vdd)):
        lines.append("vicp%d icp%d 0 %g" % (bit, bit, level))
    lines.extend(pfd_lines("lead", vdd, LEAD_S))
    lines.extend(pfd_lines("zero", vdd, 0.0))
    lines.append(".options method=trap")
    lines.append(OPERATING_POINT)
    lines.append(".control")
    lines.append("tran %g %g 0 %g" % (PFD_STEP_S, PFD_STOP_S, PFD_STEP_S))
    lines.append("wrdata pfd.txt v(ref_lead) v(up_lead) v(dn_lead) v(ref_zero) v(up_zero) v(dn_zero)")
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines)


def pulse_edges(time, wave, level, after):
    """First rising edge after AFTER and the falling edge that ends it."""
    rises = waveform.crossings(time, wave, level, "rise")
    rises = rises[rises >= after]
    if rises.size == 0:
        raise waveform.MeasureError("no rising edge after %g s" % after)
    falls = waveform.crossings(time, wave, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise waveform.MeasureError("pulse at %g s never ends" % rises[0])
    return rises[0], falls[0]


def pfd_timing(waves, level, edge_time, zero_time=None):
    """Propagation delay, reset pulse and up-minus-down skew of the detector.

    The delay runs from the reference input's crossing at EDGE_TIME's edge to up rising
    when the reference leads. The reset pulse is the overlap of up and dn when both
    inputs arrive together, at ZERO_TIME's edge (EDGE_TIME's when not given).
    """
    time = waves["time"]
    before = edge_time - 0.5 / REFERENCE_HZ
    ref_edge = waveform.crossings(time, waves["ref_lead"], level, "rise")
    ref_edge = ref_edge[ref_edge >= before]
    if ref_edge.size == 0:
        raise waveform.MeasureError("no reference edge after %g s" % before)
    up_rise, up_fall = pulse_edges(time, waves["up_lead"], level, ref_edge[0])
    delay = up_rise - ref_edge[0]
    if not 0 < delay < 1e-9:
        raise waveform.MeasureError("up follows the reference by %g s" % delay)
    if up_fall - up_rise < LEAD_S / 2:
        raise waveform.MeasureError("up lasts %g s with the reference %g s ahead" % (up_fall - up_rise, LEAD_S))
    zero_ref = waveform.crossings(time, waves["ref_zero"], level, "rise")
    before = (edge_time if zero_time is None else zero_time) - 0.5 / REFERENCE_HZ
    zero_ref = zero_ref[zero_ref >= before]
    if zero_ref.size == 0:
        raise waveform.MeasureError("no reference edge after %g s in the aligned case" % before)
    zero_ref = zero_ref[0]
    up = pulse_edges(time, waves["up_zero"], level, zero_ref)
    down = pulse_edges(time, waves["dn_zero"], level, zero_ref)
    overlap = min(up[1], down[1]) - max(up[0], down[0])
    if not overlap > 0:
        raise waveform.MeasureError("up and dn never overlap with the inputs together")
    return delay, overlap, up[0] - down[0]


def measure_pfd(header, netlist, folder, vdd):
    ngspice.run(pfd_deck(header, netlist, vdd), folder, "pfd", cpu_limit_s=180)
    waves = ngspice.read_wrdata(folder / "pfd.txt",
                                ["ref_lead", "up_lead", "dn_lead", "ref_zero", "up_zero", "dn_zero"])
    edge = PFD_FIRST_S + PFD_EDGE / REFERENCE_HZ
    return pfd_timing(waves, vdd / 2, edge)


# Detector and pump charge curve

def measure_charge(header, netlist, folder, corner, band, code, control):
    """Charge curve of detector and pump at CODE and v(ctrl) CONTROL, as the fractional-spur bench measures it."""
    # Import here, because the pump and fractional-spur benches import this module
    from txpll import fracspur, pump

    bench = pump.Bench(header, netlist, folder, corner)
    curve = fracspur.measure_charge(bench, {"band": band, "code": code, "cal": pump.NORMAL_CAL}, control,
                                    CHARGE_ERRORS_S)
    print("blocks: charge curve at code %d, %.3f V: late slope %.3f uA, early %.3f uA, step %.2f ps at zero"
          % (code, control, curve.late_line[0] * 1e6, curve.early_line[0] * 1e6, curve.step * 1e12), flush=True)
    return {"errors": curve.errors.tolist(), "charges": curve.charges.tolist(), "code": code, "control": control}


def charge_timing(folder, vdd):
    """Detector delay, reset pulse and skew from the charge run in FOLDER, as pfd_timing reads them.

    The delay is read on the event where the reference leads by LEAD_S, and the reset
    pulse and skew on the warm-up edge pair that the fractional-spur bench reads.
    """
    from txpll import fracspur, pump

    schedule = fracspur.charge_schedule(CHARGE_ERRORS_S)
    leads = [index for index, offset in enumerate(schedule) if abs(offset - LEAD_S) < 1e-15]
    if len(leads) != 1:
        raise waveform.MeasureError("the charge schedule holds %d events of %g s" % (len(leads), LEAD_S))
    waves = ngspice.read_wrdata(folder / "charge.txt", fracspur.CHARGE_VECTORS)
    pairs = {"time": waves["time"]}
    for case in ("lead", "zero"):
        pairs.update({"ref_" + case: waves["ref"], "up_" + case: waves["up"], "dn_" + case: waves["dn"]})
    edge = pump.FIRST_EDGE_S + leads[0] * pump.PERIOD_S
    zero = pump.FIRST_EDGE_S + (fracspur.RESET_CYCLES - 1) * pump.PERIOD_S
    return pfd_timing(pairs, vdd / 2, edge, zero)


# Operating points of the jitter cases

def jitter_fits(data):
    """Every calibration outcome of the jitter cases, or none when one of them fails to calibrate."""
    try:
        return [fitted for n, k in JITTER_CASES for fitted in fit.fit(data, n, k)]
    except fit.CalibrationError as error:
        print("blocks: the jitter cases fail to calibrate (%s), so vreg noise, supply gain and charge curve"
              " are not measured" % error, flush=True)
        return []


def operating_points(fits):
    """Distinct (band, v(ctrl)) of the fitted cases, in order."""
    points = []
    for fitted in fits:
        if not any(band == fitted.band and abs(control - fitted.v_lock) < 1e-9 for band, control in points):
            points.append((fitted.band, fitted.v_lock))
    return points


def supply_entries(noises, gains):
    """Merge the noise and gain results of the same operating points into supply entries."""
    if len(noises) != len(gains):
        raise waveform.MeasureError("%d noise results for %d supply gains" % (len(noises), len(gains)))
    entries = []
    for density, gain in zip(noises, gains):
        if (density["band"], density["control"]) != (gain["band"], gain["control"]):
            raise waveform.MeasureError("noise at band %d, %.3f V paired with a gain at band %d, %.3f V"
                                        % (density["band"], density["control"], gain["band"], gain["control"]))
        entry = dict(density)
        entry.update({"gain": gain["gain"], "ring_frequency": gain["frequency"]})
        entries.append(entry)
    return entries


# All blocks at one corner

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(header, netlist, folder, corner, noise=True):
    """Every block's figures at CORNER through the sign-off's model header and netlist."""
    vdd = corner["vdd"]
    folder = Path(folder)
    cpu = {}
    notes = {"noise_measured": bool(noise)}

    def step(name, action, *args, **kwargs):
        print("blocks: %s at %s" % (name, corner["name"]), flush=True)
        before = cpu_seconds()
        result = action(*args, **kwargs)
        cpu[name] = round(cpu_seconds() - before, 1)
        return result

    # Measure the ring's bands and control input
    table, currents = step("bands", measure_bands, header, netlist, folder / "bands", vdd)
    cin = step("cin", measure_cin, header, netlist, folder / "cin", vdd)

    # Measure pump, filter and detector
    up, down, pump_white, pump_corner, pump_notes = step("pump", measure_pump, header, netlist, folder / "pump", vdd)
    notes.update(pump_notes)
    values, worst = step("filter", measure_filter, header, netlist, folder / "filter")
    notes["filter_fit_error_pct"] = 100 * worst

    # Estimate the ring's phase noise at a typical lock
    # Without noise the ring terms stay zero and notes say so, because the dataclass takes no NaN.
    ring_white = ring_flicker = 0.0
    supply, charge = [], {}
    if noise:
        band, control, frequency = lock_point(table)
        gain = current_gain(table[band][0], table[band][1], currents[band], control)
        result = step("ring_noise", blocks_ring.measure_ring_noise, header, netlist, folder / "ring_noise", vdd,
                      band, control, 1 / frequency, gain)
        notes.update(ring_notes(result, band, control, gain))
        ring_white = sum(terms[0] for terms in result["groups"].values())
        ring_flicker = sum(terms[1] for terms in result["groups"].values())

        # Measure vreg noise, supply gain and charge curve where the jitter cases lock. The fits pick
        # band and code without the detector's timing, which the charge run then gives.
        provisional = BlockData(corner=corner["name"], vdd=vdd, temp=corner["temp"], bands=table, cin=cin,
                                icp_up=up, icp_down=down, pfd_delay=0.0, reset_pulse=0.0,
                                ring_white=ring_white, ring_flicker=ring_flicker,
                                pump_white=pump_white, pump_corner=pump_corner, **values)
        fits = jitter_fits(provisional)
        if fits:
            points = operating_points(fits)
            noises = step("vreg_noise", supplynoise.measure_supply_noise, header, netlist, folder / "supply", vdd,
                          points)
            gains = step("vreg_gain", supplynoise.measure_supply_gain, header, netlist, folder / "supply", vdd, points)
            supply = supply_entries(noises, gains)
            first = fits[0]
            charge = step("charge", measure_charge, header, netlist, folder, corner, first.band, first.code,
                          first.v_lock)
            timing = charge_timing(folder / "charge", vdd)
    if not charge:
        timing = step("pfd", measure_pfd, header, netlist, folder / "pfd", vdd)
    delay, reset, notes["pfd_skew_s"] = timing
    print("blocks: detector delay %.1f ps, reset pulse %.1f ps, skew %.1f ps, from the %s run"
          % (delay * 1e12, reset * 1e12, notes["pfd_skew_s"] * 1e12, "charge" if charge else "detector"),
          flush=True)
    notes["cpu_s"] = cpu
    return BlockData(corner=corner["name"], vdd=vdd, temp=corner["temp"], bands=table, cin=cin,
                     icp_up=up, icp_down=down, pfd_delay=delay, reset_pulse=reset,
                     ring_white=ring_white, ring_flicker=ring_flicker,
                     pump_white=pump_white, pump_corner=pump_corner, supply=supply, charge=charge,
                     notes=notes, **values)


def ring_notes(result, band, control, gain):
    notes = {"ring_band": band, "ring_vctrl": control, "ring_frequency_hz": result["frequency"],
             "ring_current_gain": gain, "isf_dc_rad_per_c": result["isf_dc"],
             "isf_rms_rad_per_c": result["isf_rms"], "isf_fit_residual": result["isf_residual"],
             "isf_kicks": result["kicks"]}
    for path in ("groups", "simple"):
        terms = result[path]
        white = sum(value[0] for value in terms.values())
        flicker = sum(value[1] for value in terms.values())
        total = white / OFFSET_HZ ** 2 + flicker / OFFSET_HZ ** 3
        label = "isf" if path == "groups" else "simple"
        notes["ring_l1mhz_%s_dbc" % label] = blocks_ring.phase_noise_dbc(white, flicker, OFFSET_HZ)
        for group, (group_white, group_flicker) in terms.items():
            notes["ring_%s_%s_white" % (label, group)] = group_white
            notes["ring_%s_%s_flicker" % (label, group)] = group_flicker
            share = (group_white / OFFSET_HZ ** 2 + group_flicker / OFFSET_HZ ** 3) / total
            notes["ring_%s_%s_share_1mhz" % (label, group)] = share
    notes["ring_bias_share_1mhz"] = notes["ring_isf_bias_share_1mhz"]
    return notes


def main():
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    data = measure(header, netlist, folder, corner, noise="--no-noise" not in sys.argv)
    data.save(folder / "blocks.json")
    figures = {"cin_ff": data.cin * 1e15, "icp32_up_ua": data.icp_up[31] * 1e6,
               "icp32_down_ua": data.icp_down[31] * 1e6, "r1_kohm": data.r1 / 1e3, "c1_pf": data.c1 * 1e12,
               "c2_pf": data.c2 * 1e12, "r3_kohm": data.r3 / 1e3, "c3_pf": data.c3 * 1e12,
               "pfd_delay_ps": data.pfd_delay * 1e12, "reset_pulse_ps": data.reset_pulse * 1e12,
               "pfd_skew_ps": data.notes["pfd_skew_s"] * 1e12}
    if data.notes["noise_measured"]:
        figures.update({"ring_l1mhz_dbc": data.notes["ring_l1mhz_isf_dbc"],
                        "ring_l1mhz_simple_dbc": data.notes["ring_l1mhz_simple_dbc"],
                        "ring_bias_share_pct": 100 * data.notes["ring_bias_share_1mhz"],
                        "pump_white_a2hz": data.pump_white, "pump_corner_khz": data.pump_corner / 1e3})
    for name, seconds in data.notes["cpu_s"].items():
        figures["cpu_%s_s" % name] = seconds
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def run():
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasureError, OSError, ValueError) as error:
        print("blocks: %s" % error, file=sys.stderr)
        sys.exit(1)
