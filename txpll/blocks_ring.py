# Ring phase noise from charge kicks and .noise
import math

import numpy as np

from txpll import measure, ngspice, ring

# Kick 20 times at 60 steps a cycle. The kicked ring and its copy share every time step, so this
# reads L(1 MHz) within 0.01 dB of 100 steps at tt in 70% of the CPU time. At 50 steps it moves 0.1 dB.
# Even the first 16 of 24 kicks read L(1 MHz) within 0.08 dB of all 24 (ff_cold).
KICKS = 20
GOLDEN = (math.sqrt(5) - 1) / 2
CYCLES_PER_KICK = 5
STEPS_PER_CYCLE = 60
KICK_SETTLE_S = 8e-9
KICK_V = 1.0
KICK_EDGE_S = 20e-12
KICK_SOURCE_OHM = 50
KICK_CAP = "sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1 m=1"
BEFORE_CYCLES = (-2.2, -0.2)
AFTER_CYCLES = (2.3, 4.3)
HARMONICS = 6
CYCLE_POINTS = 12
SENSE_OHM = 1.0
NOISE_SWEEP = "dec 3 1e3 1e8"
STAGES = 3

# Go straight to gmin stepping in steps of 2, because Newton from zero fails on the ring and pump
# decks. Steps of 10 took 400 iterations an operating point of the pump deck, steps of 2 took 280,
# with every current the same to six digits (ff_cold).
OPERATING_POINT = ".options noopiter gminfactor=2"

# Device groups by the ring's nets, so that an extracted netlist, whose devices are renumbered,
# is grouped as the schematic is. A device on none of these nets counts as bias chain.
RESTORER_NETS = {"rx", "ry", "rz", "rh", "out"}
LOGIC_OUTPUTS = {"enb", "bandb0", "bandb1", "bandb2"}
ENABLES = {"en", "enb"}
STAGE_NETS = ({"n%d" % stage for stage in (1, 2, 3)} | {"ps%d" % stage for stage in (1, 2, 3)}
              | {"ns%d" % stage for stage in (1, 2, 3)}
              | {"bb%d%d" % (stage, bit) for stage in (1, 2, 3) for bit in range(3)})
STARVING_CHANNELS = {"ps1", "ps2", "ps3", "ns1", "ns2", "ns3"}
BIAS_GATES = {"pbias", "nbias"}
FOOT = "foot"


# Kick transient

def kick_times(period, kicks=KICKS, cycles=CYCLES_PER_KICK, start=KICK_SETTLE_S):
    """Kick instants CYCLES periods plus a golden-ratio fraction apart.

    The fraction spreads the kicks over the cycle even when PERIOD, which comes from
    the band table, is off by a percent, where a step of 1/KICKS would alias.
    """
    spacing = (cycles + GOLDEN) * period
    return start + spacing * np.arange(kicks)


def kick_wave(times, level):
    """PWL points of a source that steps by LEVEL at each time, alternating up and down."""
    points = [(0.0, 0.0)]
    value = 0.0
    for time in times:
        points.append((time, value))
        value = level - value
        points.append((time + KICK_EDGE_S, value))
    return "pwl(%s)" % " ".join("%.6g %.6g" % point for point in points)


def kick_deck(header, netlist, vdd, band, control, period):
    """Two copies of the ring, one kicked on n1 through a small MIM cap, one with the same cap held still."""
    times = kick_times(period)
    stop = times[-1] + (CYCLES_PER_KICK + 1) * period
    step = period / STEPS_PER_CYCLE
    lines = ["* ring impulse sensitivity", ".include %s" % header, ".include %s" % netlist]
    for suffix in ("_kick", "_ref"):
        lines.extend(ring.ring_lines(suffix, vdd, band, "dc %g" % control))
        lines.append("xck{0} xring{0}.n1 plate{0} {1}".format(suffix, KICK_CAP))
        lines.append("rkick{0} drive{0} plate{0} {1}".format(suffix, KICK_SOURCE_OHM))
    lines.append("vkick_kick drive_kick 0 %s" % kick_wave(times, KICK_V))
    lines.append("vkick_ref drive_ref 0 0")
    lines.append(".options method=trap")
    lines.append(OPERATING_POINT)
    lines.append(".control")
    lines.append("tran %g %g 0 %g" % (step, stop, step))
    lines.append("wrdata kick.txt v(out_kick) v(out_ref) i(vkick_kick) i(vkick_ref) "
                 "v(xring_ref.n1) v(xring_ref.n2) v(xring_ref.n3)")
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines), times


def edge_pairs(time, kicked, reference, level):
    """Rising edges of both rings, paired by index, as (reference edges, kicked minus reference)."""
    first = measure.crossings(time, kicked, level, "rise")
    second = measure.crossings(time, reference, level, "rise")
    count = min(first.size, second.size)
    if count < 10:
        raise measure.MeasureError("%d paired edges in the kick run" % count)
    lag = first[:count] - second[:count]
    period = np.median(np.diff(second))
    if np.any(np.abs(lag) > period / 4):
        raise measure.MeasureError("kicked ring drifted %.3g s from its copy" % np.max(np.abs(lag)))
    return second[:count], lag


def phase_shifts(edges, lag, times, period):
    """Phase shift in rad caused by each kick, positive when the kicked ring runs ahead.

    Each shift is the change of the mean edge lag between windows BEFORE_CYCLES and
    AFTER_CYCLES about the kick, so every kick's amplitude transient has died out.
    """
    shifts = []
    for time in times:
        windows = []
        for first, last in (BEFORE_CYCLES, AFTER_CYCLES):
            inside = (edges >= time + first * period) & (edges < time + last * period)
            if np.count_nonzero(inside) < 1:
                raise measure.MeasureError("no edges %g..%g periods about the kick at %g s"
                                           % (first, last, time))
            windows.append(np.mean(lag[inside]))
        shifts.append(-2 * math.pi * (windows[1] - windows[0]) / period)
    return np.array(shifts)


def kick_charges(time, current, times, period):
    """Charge each kick put onto n1, from the kick source's current against its copy's."""
    charges = []
    for start in times:
        stop = start + period / 3
        charges.append(-measure.window_mean(time, current, start - 2e-12, stop) * (stop - start + 2e-12))
    return np.array(charges)


def kick_phases(times, node_time, node, level):
    """Phase of each kick in cycles (0..1) after the rising crossing of the reference ring's n1."""
    rises = measure.crossings(node_time, node, level, "rise")
    phases = []
    for time in times:
        before = rises[rises <= time]
        after = rises[rises > time]
        if before.size == 0 or after.size == 0:
            raise measure.MeasureError("kick at %g s lies outside the reference ring's cycles" % time)
        phases.append((time - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


# Impulse sensitivity function

def fit_isf(phases, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, ...) of the sensitivity in rad/C against phase in cycles."""
    phases = np.asarray(phases, float)
    sensitivity = np.asarray(sensitivity, float)
    if phases.shape != sensitivity.shape or phases.size < 2 * harmonics + 2:
        raise measure.MeasureError("%d kicks for %d harmonics" % (phases.size, harmonics))
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivity))):
        raise measure.MeasureError("kick results hold NaN")
    span = np.ptp(np.mod(phases, 1.0))
    if span < 0.8:
        raise measure.MeasureError("kicks cover %.2f of the cycle" % span)
    basis = isf_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, sensitivity, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    angle = 2 * math.pi * np.asarray(phases, float)
    columns = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns.extend([np.cos(order * angle), np.sin(order * angle)])
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return isf_basis(phases, harmonics) @ coefficients


def isf_figures(coefficients):
    """DC and rms of the fitted sensitivity, in rad/C."""
    coefficients = np.asarray(coefficients, float)
    dc = coefficients[0]
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))
    return dc, rms


# Device noise at the cycle's bias points

def cycle_points(time, nodes, level, count=CYCLE_POINTS):
    """Stage voltages at COUNT equally spaced phases of the last whole cycle of n1."""
    rises = measure.crossings(time, nodes[0], level, "rise")
    if rises.size < 3:
        raise measure.MeasureError("reference ring n1 has %d rising edges" % rises.size)
    first, last = rises[-3], rises[-2]
    phases = np.arange(count) / count
    instants = first + phases * (last - first)
    voltages = np.array([np.interp(instants, time, node) for node in nodes]).T
    return phases, voltages


def noise_deck(header, netlist, vdd, band, control, holds):
    """.op and .noise with every stage node held through a noiseless sense resistor, once per row of HOLDS."""
    lines = ["* ring device noise at held bias points", ".include %s" % header, ".include %s" % netlist]

    # Hold enable high from the start, because .op sees a PWL source at its first value
    for line in ring.ring_lines("", vdd, band, "dc %g ac 1" % control):
        lines.append("ven ens 0 %g" % vdd if line.startswith("ven ") else line)
    for node in range(1, STAGES + 1):
        lines.append("vhold%d hold%d 0 %g" % (node, node, holds[0][node - 1]))
        lines.append("rsense%d hold%d xring.n%d %g noisy=0" % (node, node, node, SENSE_OHM))
    lines.append(OPERATING_POINT)
    lines.append(".control")
    lines.append("set sqrnoise")
    lines.append("set filetype=ascii")
    for index, row in enumerate(holds):
        lines.extend("alter vhold%d dc=%.6f" % (node + 1, value) for node, value in enumerate(row))
        lines.append("op")
        lines.append("echo hold_current_%d = $&i(vhold1)" % index)

        # A summary count of 1 makes ngspice keep every device's own spectrum
        lines.append("noise v(hold1, xring.n1) vctrl %s 1" % NOISE_SWEEP)
        lines.append("setplot previous")
        lines.append("write noise_%d.raw" % index)
        lines.append("destroy all")
    lines.extend([".endc", ".end", ""])
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ASCII raw file of real data, as {name: array}."""
    try:
        text = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError("cannot read %s: %s" % (path, error))
    try:
        variables = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [text[start + index].split()[1] for index in range(variables)]
        values = " ".join(text[text.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError("%s is not an ASCII raw file" % path)
    if len(values) != points * (variables + 1):
        raise measure.MeasureError("%s: %d values for %d points of %d vectors"
                                   % (path, len(values), points, variables))
    table = np.array(values, float).reshape(points, variables + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def read_contributions(path, instance="xring"):
    """Noise PSD of each device under INSTANCE at the output, as (frequencies, {device: PSD}).

    ngspice lists a device's total and then its parts (flicker, channel, gate and
    resistor terms) under the total's name plus a suffix, so only totals are kept.
    """
    columns = read_raw(path)
    if "frequency" not in columns:
        raise measure.MeasureError("%s holds no frequency vector" % path)
    noise = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    names = set(noise)
    totals = [name for name in noise
              if not any(name[:index] in names for index, letter in enumerate(name) if letter in "._")]
    devices = {}
    marker = "." + instance + "."
    for name in totals:
        if marker not in name:
            continue
        device = name.split(marker, 1)[1].split(".")[0]
        devices[device] = devices.get(device, 0.0) + columns[name]
    if not devices:
        raise measure.MeasureError("%s: no noise of %s" % (path, instance))
    return columns["frequency"], devices


def fit_flicker_white(frequencies, psd):
    """White level W and flicker coefficient K of PSD = W + K / f, fitted in relative error."""
    frequencies = np.asarray(frequencies, float)
    psd = np.asarray(psd, float)
    if frequencies.shape != psd.shape or frequencies.size < 3:
        raise measure.MeasureError("noise fit needs three or more points")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0) and np.all(frequencies > 0)):
        raise measure.MeasureError("noise spectrum holds NaN, negative values or frequencies")
    if not np.any(psd > 0):
        return 0.0, 0.0
    basis = np.column_stack([np.ones_like(frequencies), 1.0 / frequencies]) / psd[:, None].clip(min=psd.max() * 1e-12)
    solution, *_ = np.linalg.lstsq(basis, np.ones_like(psd), rcond=None)
    white, flicker = (max(float(value), 0.0) for value in solution)
    return white, flicker


def ring_devices(netlist, cell="txpll_vco"):
    """{device: (kind, nets)} of CELL's subcircuit in NETLIST text, names and nets in lower case.

    KIND is "mos" (nets drain, gate, source, body) or "other" (resistors and capacitors).
    """
    devices = {}
    inside = False
    lines = netlist.lower().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0] == ".ends":
            if inside:
                break
            continue
        if not inside or words[0][0] not in "xmrc":
            continue
        model = next((word for word in words[1:] if "sky130_fd_pr__" in word or word.endswith("fet")), None)
        nets = words[1:words.index(model)] if model else [word for word in words[1:3]]
        kind = "mos" if model and "fet" in model else "other"
        if kind == "mos" and len(nets) != 4:
            raise measure.MeasureError("device %s of %s has %d nets" % (words[0], cell, len(nets)))
        devices[words[0]] = (kind, nets)
    if not devices:
        raise measure.MeasureError("no subcircuit %s in the netlist" % cell)
    return devices


def device_group(kind, nets):
    """Noise group of one ring device from its nets: restorer, logic, starving, stage or bias."""
    touched = set(nets)
    if touched & RESTORER_NETS:
        return "restorer"
    if kind == "mos":
        drain, gate, source, _ = nets
        channel = {drain, source}
        if channel & LOGIC_OUTPUTS or (gate in ENABLES and FOOT not in channel):
            return "logic"
        if channel & STARVING_CHANNELS and gate in BIAS_GATES:
            return "starving"
    if touched & STAGE_NETS:
        return "stage"
    return "bias"


def device_groups(netlist, cell="txpll_vco"):
    """{device: group} of every device of CELL in NETLIST text."""
    return {device: device_group(kind, nets) for device, (kind, nets) in ring_devices(netlist, cell).items()}


def group_of(groups, device):
    try:
        return groups[device]
    except KeyError:
        raise measure.MeasureError("noise of %s, which is not a device of the ring" % device)


def combine(isf, phases, spectra, signs, groups):
    """Phase-noise coefficients (white / f^2, flicker / f^3) of each device group.

    GROUPS maps each device to its group (device_groups). ISF holds the Fourier coefficients of the sensitivity at n1 in rad/C, PHASES the
    bias points in cycles, SPECTRA {device: (white, flicker)} arrays over the points in
    A^2/Hz at n1, and SIGNS the direction of the held current into n1 at each point.
    Devices of a stage inject into their own node alone and the three stages add in
    power. A bias-chain device moves every stage at once, so its sensitivity is summed
    over the three nodes, which sit a third of a cycle apart, before it is squared. It
    weakens the pull-up and the pull-down alike, so its sign follows the held current.
    """
    phases = np.asarray(phases, float)
    count = phases.size
    if count % STAGES:
        raise measure.MeasureError("%d bias points do not split into %d stages" % (count, STAGES))
    gamma = isf_value(isf, phases)
    signs = np.sign(np.asarray(signs, float))
    terms = {}
    for device, (white, flicker) in spectra.items():
        white = np.asarray(white, float)
        flicker = np.asarray(flicker, float)
        group = group_of(groups, device)
        if group == "bias":
            shift = count // STAGES
            amplitude_w = gamma * signs * np.sqrt(white)
            amplitude_f = gamma * signs * np.sqrt(flicker)
            total_w = sum(np.roll(amplitude_w, -shift * stage) for stage in range(STAGES))
            total_f = sum(np.roll(amplitude_f, -shift * stage) for stage in range(STAGES))
            white_term = float(np.mean(total_w ** 2))
            flicker_term = float(np.mean(total_f)) ** 2
        else:
            white_term = STAGES * float(np.mean(gamma ** 2 * white))
            flicker_term = STAGES * float(np.mean(gamma * np.sqrt(flicker))) ** 2
        before = terms.get(group, (0.0, 0.0))
        terms[group] = (before[0] + white_term / (8 * math.pi ** 2),
                        before[1] + flicker_term / (8 * math.pi ** 2))
    return terms


def phase_noise_dbc(white, flicker, offset):
    return 10 * math.log10(white / offset ** 2 + flicker / offset ** 3)


# Simple path through the ring's current-to-frequency gain

def simple_path(frequency, gain, pull_up, pull_down, groups):
    """Phase-noise coefficients from the starving devices and bias mirrors alone.

    PULL_UP and PULL_DOWN are (held current in A, {device: (white, flicker)} in A^2/Hz)
    with one stage's pull-up or pull-down conducting into a held n1. A starving device
    sets one of the cycle's six edges, so its relative noise moves the frequency by a
    sixth. A bias-chain device moves every pull-up and pull-down together, half the
    period each. GAIN is (I/f) df/dI of the ring, measured on its supply current.
    """
    current_up, up = pull_up
    current_down, down = pull_down
    if not (current_up > 0 and current_down > 0):
        raise measure.MeasureError("held currents %g, %g A must be positive" % (current_up, current_down))
    scale = (gain * frequency) ** 2 / 2
    starving = [0.0, 0.0]
    bias = [0.0, 0.0]
    for devices, current in ((up, current_up), (down, current_down)):
        for device, terms in devices.items():
            if group_of(groups, device) == "starving":
                for index in range(2):
                    starving[index] += STAGES * terms[index] / (6 * current) ** 2
    for device in set(up) | set(down):
        if group_of(groups, device) != "bias":
            continue
        for index in range(2):
            amplitude = 0.5 * (math.sqrt(up.get(device, (0, 0))[index]) / current_up
                               + math.sqrt(down.get(device, (0, 0))[index]) / current_down)
            bias[index] += amplitude ** 2
    return {"starving": (scale * starving[0], scale * starving[1]),
            "bias": (scale * bias[0], scale * bias[1])}


# Whole measurement

def device_spectra(folder, count):
    """(white, flicker) of every ring device at n1 for each held point, in A^2/Hz and A^2."""
    spectra = {}
    for index in range(count):
        frequencies, devices = read_contributions(folder / ("noise_%d.raw" % index))
        for device, psd in devices.items():
            white, flicker = fit_flicker_white(frequencies, psd / SENSE_OHM ** 2)
            spectra.setdefault(device, np.zeros((2, count)))[:, index] = (white, flicker)
    return spectra


def measure_ring_noise(header, netlist, folder, vdd, band, control, period, gain):
    """ISF and .noise phase-noise coefficients of the ring at BAND and CONTROL, and the simple path.

    PERIOD is the ring's period there from the band table and GAIN its (I/f) df/dI.
    Devices are silent in transient, so both paths are estimates from simulated
    sensitivities and the device noise that .noise reports at held bias points.
    """
    level = vdd / 2
    middle = ring.VREG / 2

    # Kick one copy of the ring and read each kick's phase shift
    deck, times = kick_deck(header, netlist, vdd, band, control, period)
    ngspice.run(deck, folder, "ring_kicks", cpu_limit_s=240)
    waves = ngspice.read_wrdata(folder / "kick.txt", ["kicked", "reference", "ikick", "iref", "n1", "n2", "n3"])
    edges, lag = edge_pairs(waves["time"], waves["kicked"], waves["reference"], level)
    period = float(np.median(np.diff(edges)))
    shifts = phase_shifts(edges, lag, times, period)
    charges = kick_charges(waves["time"], waves["ikick"] - waves["iref"], times, period)
    phases = kick_phases(times, waves["time"], waves["n1"], middle)
    if np.any(np.abs(charges) < 1e-16):
        raise measure.MeasureError("a kick delivered under 0.1 fC")
    sensitivity = shifts / charges
    isf = fit_isf(phases, sensitivity)
    dc, rms = isf_figures(isf)
    residual = float(np.sqrt(np.mean((sensitivity - isf_value(isf, phases)) ** 2))) / rms
    print("blocks: ring ISF from %d kicks of %.1f fC mean, dc %.3g rad/C, rms %.3g rad/C"
          % (len(times), np.mean(np.abs(charges)) * 1e15, dc, rms), flush=True)

    # Hold the stage nodes at the cycle's voltages and at one pull-up and one pull-down
    points, voltages = cycle_points(waves["time"], [waves["n1"], waves["n2"], waves["n3"]], middle)
    holds = [list(row) for row in voltages]
    holds.append([middle, middle, 0.0])
    holds.append([middle, middle, ring.VREG])
    log = ngspice.run(noise_deck(header, netlist, vdd, band, control, holds), folder, "ring_noise", cpu_limit_s=120)
    values = ngspice.values(log)
    try:
        currents = np.array([values["hold_current_%d" % index] for index in range(len(holds))])
    except KeyError as error:
        raise measure.MeasureError("ring noise run printed no %s" % error)
    spectra = device_spectra(folder, len(holds))
    count = len(points)

    # Combine sensitivity and noise over the cycle
    cycle = {device: (terms[0][:count], terms[1][:count]) for device, terms in spectra.items()}
    try:
        groups = device_groups(open(netlist).read())
    except OSError as error:
        raise measure.MeasureError("cannot read %s: %s" % (netlist, error))
    terms = combine(isf, points, cycle, currents[:count], groups)
    pull_up = (currents[count], {device: tuple(terms[:, count]) for device, terms in spectra.items()})
    pull_down = (-currents[count + 1], {device: tuple(terms[:, count + 1]) for device, terms in spectra.items()})
    simple = simple_path(1.0 / period, gain, pull_up, pull_down, groups)
    return {"frequency": 1.0 / period, "isf_dc": dc, "isf_rms": rms, "isf_residual": residual, "kicks": len(times),
            "groups": terms, "simple": simple}
