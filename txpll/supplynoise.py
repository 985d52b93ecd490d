# Regulator noise and the ring's supply gain
import math

import numpy as np

from txpll import blocks_ring, ngspice, pump, ring
from txpll import measure as waveform

NOISE_SWEEP = "dec 10 1e3 1e8"
NOISE_CPU_LIMIT_S = 60
SUPPLY_BLOCKS = ("xbias", "xreg")
GAIN_STEP_V = 0.025
GAIN_STOP_S = 11e-9
GAIN_SETTLE_S = 5e-9
GAIN_MAX_STEP_S = 20e-12
GAIN_CPU_LIMIT_S = 120
GAIN_LEAST_CYCLES = 4


# Regulator and bias noise on vreg

def noise_deck(header, netlist, vdd, points):
    """Bias and regulator loaded by the ring, .noise at vreg at each (band, v(ctrl)) of POINTS.

    The pump's bias outputs end on vdd as the pump bench ends them. The default
    sparse solver is kept, because KLU breaks .noise.
    """
    band, control = points[0]
    lines = ["* bias and regulator noise on vreg with the ring as load", ".include %s" % header,
             ".include %s" % netlist,
             "vdd vdd 0 %g" % vdd]
    lines += pump.source("en", "en", "dc %g" % vdd)
    for bit, level in enumerate(ring.band_levels(band, vdd)):
        lines += pump.source("band%d" % bit, "band%d" % bit, "dc %g" % level)
    lines += ["vctrl vctrl 0 dc %g ac 1" % control,
              "xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias",
              "xreg vdd 0 en vref ib_reg vreg txpll_reg",
              "xvco vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco",
              "vbias_cp vdd ib_cp 0",
              "vbias_amp vdd ib_amp 0"]
    for index in range(3):
        lines.extend(line.format("", index) for line in ring.LOAD)
    for node in ("vref", "vreg", "vctrl", "out"):
        lines.append("cw_%s %s 0 %g" % (node, node, pump.WIRES[node]))
    lines += [blocks_ring.OPERATING_POINT, ".control", "set sqrnoise", "set filetype=ascii"]
    for index, (band, control) in enumerate(points):
        lines += ["alter vband%d dc=%g" % (bit, level) for bit, level in enumerate(ring.band_levels(band, vdd))]
        lines += ["alter vctrl dc=%g" % control, "op", "echo vreg_%d = $&v(vreg)" % index]

        # A summary count of 1 makes ngspice keep every device's own spectrum
        lines += ["noise v(vreg) vctrl %s 1" % NOISE_SWEEP, "setplot previous",
                  "write vreg_noise_%d.raw" % index, "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply_density(path, blocks=SUPPLY_BLOCKS):
    """(frequencies, vreg noise PSD in V^2/Hz of the devices of BLOCKS, {device: share at 1 MHz}, negatives).

    A device that reads negative noise anywhere, as a fully-on switch of some kit
    models does, counts as silent and is named in NEGATIVES with its worst share of
    the total.
    """
    devices = {}
    for block in blocks:
        frequencies, found = blocks_ring.read_contributions(path, block)
        for device, psd in found.items():
            devices["%s.%s" % (block, device)] = psd
    if not np.all(np.diff(frequencies) > 0):
        raise waveform.MeasureError("%s: frequencies do not rise" % path)
    for device, psd in devices.items():
        if not np.all(np.isfinite(psd)):
            raise waveform.MeasureError("%s: noise of %s is not finite" % (path, device))
    total = sum(np.clip(psd, 0.0, None) for psd in devices.values())
    if not np.all(total > 0):
        raise waveform.MeasureError("%s: the bias and regulator give no noise on vreg" % path)
    negatives = {device: float(np.max(-psd / total)) for device, psd in devices.items() if np.any(psd < 0)}
    middle = int(np.argmin(np.abs(np.log(frequencies / 1e6))))
    shares = {device: float(max(psd[middle], 0.0) / total[middle]) for device, psd in devices.items()}
    return np.asarray(frequencies, float), total, shares, negatives


def measure_supply_noise(header, netlist, folder, vdd, points):
    """vreg noise of the bias and regulator at each (band, v(ctrl)) of POINTS, as a list of dicts."""
    log = ngspice.run(noise_deck(header, netlist, vdd, points), folder, "vreg_noise", cpu_limit_s=NOISE_CPU_LIMIT_S)
    return read_supply_noise(folder, points, ngspice.values(log))


def read_supply_noise(folder, points, values):
    """Supply noise results from the raw files in FOLDER and the printed VALUES of the noise run."""
    results = []
    for index, (band, control) in enumerate(points):
        name = "vreg_%d" % index
        if name not in values:
            raise waveform.MeasureError("regulator noise run printed no %s" % name)
        frequencies, density, shares, negatives = supply_density(folder / ("vreg_noise_%d.raw" % index))
        for device, share in negatives.items():
            print("supply: %s reads negative noise, up to %.1f%% of the total, counted as silent"
                  % (device, 100 * share), flush=True)
        largest = sorted(shares.items(), key=lambda item: -item[1])[:3]
        levels = density_at(frequencies, density, (1e5, 1e6, 1e7))
        print("supply: band %d, v(ctrl) %.3f V: vreg %.4f V, noise %s nV/rtHz at 0.1, 1 and 10 MHz; at 1 MHz %s"
              % (band, control, values[name], "/".join("%.1f" % (1e9 * math.sqrt(value)) for value in levels),
                 ", ".join("%s %.0f%%" % (device, 100 * share) for device, share in largest)), flush=True)
        results.append({"band": band, "control": control, "vreg": values[name],
                        "frequency": frequencies.tolist(), "density": density.tolist()})
    return results


def density_at(frequencies, density, at):
    """Density interpolated in log-log at the frequencies AT, inside the measured span."""
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    at = np.atleast_1d(np.asarray(at, float))
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise ValueError("density needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequencies) > 0)):
        raise ValueError("density must be positive and finite at rising frequencies")
    if at.min() < frequencies[0] * (1 - 1e-9) or at.max() > frequencies[-1] * (1 + 1e-9):
        raise ValueError("density spans %g to %g Hz, not %g to %g Hz"
                         % (frequencies[0], frequencies[-1], at.min(), at.max()))
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density)))


# Ring frequency against vreg

def gain_deck(header, netlist, vdd, points):
    """Two copies of the ring on bench supplies GAIN_STEP_V either side of the nominal vreg."""
    lines = ["* ring frequency against vreg", ".include %s" % header, ".include %s" % netlist]
    band, control = points[0]
    for suffix, sign in (("_low", -1), ("_high", 1)):
        for line in ring.ring_lines(suffix, vdd, band, "dc %g" % control):
            if line.startswith("vreg%s " % suffix):
                line = "vreg%s vregs%s 0 %g" % (suffix, suffix, ring.VREG + sign * GAIN_STEP_V)
            lines.append(line)
    lines += [".options klu", blocks_ring.OPERATING_POINT, ".control"]
    for index, (band, control) in enumerate(points):
        for suffix in ("_low", "_high"):
            lines += ["alter vband%d%s dc=%g" % (bit, suffix, level)
                      for bit, level in enumerate(ring.band_levels(band, vdd))]
            lines.append("alter vctrl%s dc=%g" % (suffix, control))
        lines.append("tran %g %g 0 %g" % (GAIN_MAX_STEP_S, GAIN_STOP_S, GAIN_MAX_STEP_S))
        lines.append("wrdata gain_%d.txt v(out_low) v(out_high)" % index)
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply_gain(low, high, step=GAIN_STEP_V):
    """Hz per volt of vreg from the frequencies at vreg - STEP and vreg + STEP."""
    for name, value in (("low", low), ("high", high), ("step", step)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise waveform.MeasureError("supply gain: %s = %r is not a positive number" % (name, value))
    if not high > low:
        raise waveform.MeasureError("the ring runs %.2f MHz at the higher vreg and %.2f MHz at the lower"
                                    % (high / 1e6, low / 1e6))
    return (high - low) / (2 * step)


def measure_supply_gain(header, netlist, folder, vdd, points):
    """Supply gain in Hz/V and the ring frequency at each (band, v(ctrl)) of POINTS."""
    ngspice.run(gain_deck(header, netlist, vdd, points), folder, "vreg_gain", cpu_limit_s=GAIN_CPU_LIMIT_S)
    return read_supply_gain(folder, points, vdd)


def read_supply_gain(folder, points, vdd):
    """Supply gain results from the waveform files of the gain run in FOLDER."""
    results = []
    for index, (band, control) in enumerate(points):
        waves = ngspice.read_wrdata(folder / ("gain_%d.txt" % index), ["low", "high"])
        low, high = (waveform.frequency(waves["time"], waves[name], vdd / 2, start=GAIN_SETTLE_S,
                                        least_cycles=GAIN_LEAST_CYCLES) for name in ("low", "high"))
        gain = supply_gain(low, high)
        print("supply: band %d, v(ctrl) %.3f V: %.2f MHz at vreg - %.0f mV, %.2f MHz at + %.0f mV, %.0f MHz/V"
              % (band, control, low / 1e6, GAIN_STEP_V * 1e3, high / 1e6, GAIN_STEP_V * 1e3, gain / 1e6),
              flush=True)
        results.append({"band": band, "control": control, "gain": gain, "frequency": 0.5 * (low + high)})
    return results
