# Block measurement tests
import math

import numpy as np
import pytest

from txpll import blocks, blocks_ring, fracspur, pump
from txpll.ngspice import SimulationError
from txpll.measure import MeasureError
from txpll.model import loop

FILTER = {"r1": 6.2e3, "c1": 55e-12, "c2": 2.3e-12, "r3": 15e3, "c3": 0.48e-12}


def filter_data(values=FILTER, points=61):
    frequencies = np.logspace(3, 9, points)
    z_in, z_transfer = blocks.filter_response(values, frequencies)
    return frequencies, z_in, z_transfer


# Filter

def test_filter_response_matches_the_loop_model():
    print("blocks: filter topology against the loop model")
    frequencies = np.logspace(4, 8, 9)
    parameters = loop.LoopParameters(**FILTER)
    expected = loop.filter_impedance(parameters)(2j * np.pi * frequencies)
    _, transfer = blocks.filter_response(FILTER, frequencies)
    np.testing.assert_allclose(transfer, expected, rtol=1e-9)


def test_filter_fit_recovers_known_values():
    print("blocks: filter fit on a synthetic impedance")
    fitted, worst = blocks.fit_filter(*filter_data())
    for name, value in FILTER.items():
        assert fitted[name] == pytest.approx(value, rel=1e-5), name
    assert worst < 1e-6


def test_filter_fit_tells_r1_from_r3():
    print("blocks: filter fit with R1 and R3 swapped")
    swapped = dict(FILTER, r1=FILTER["r3"], r3=FILTER["r1"])
    fitted, _ = blocks.fit_filter(*filter_data(swapped))
    assert fitted["r1"] == pytest.approx(FILTER["r3"], rel=1e-4)
    assert fitted["r3"] == pytest.approx(FILTER["r1"], rel=1e-4)


def test_filter_fit_refuses_bad_data():
    print("blocks: filter fit on garbled data")
    frequencies, z_in, z_transfer = filter_data()
    z_in[5] = np.nan
    with pytest.raises(MeasureError):
        blocks.fit_filter(frequencies, z_in, z_transfer)
    with pytest.raises(MeasureError):
        blocks.fit_filter(frequencies[:5], z_in[:5], z_transfer[:5])
    with pytest.raises(MeasureError):
        blocks.fit_filter(frequencies, z_in[:-1], z_transfer)


# Pump

def pump_values(up=lambda code: 1.25e-6 * code, down=lambda code: 1.26e-6 * code):
    values = {}
    for code in blocks.measured_codes():
        values["icp_up_%d" % code] = up(code)
        values["icp_down_%d" % code] = -down(code)
    return values


def weighted(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def test_pump_currents_are_positive_and_in_code_order():
    print("blocks: pump table")
    up, down = blocks.pump_currents(pump_values())
    assert len(up) == len(down) == 127
    assert up[0] == pytest.approx(1.25e-6) and up[62] == pytest.approx(63 * 1.25e-6)
    assert down[31] == pytest.approx(32 * 1.26e-6)
    assert up[99] == pytest.approx(100 * 1.25e-6) and down[126] == pytest.approx(127 * 1.26e-6)


def test_pump_run_measures_the_low_codes_and_both_ends_of_every_bit():
    print("blocks: codes the pump run measures")
    codes = blocks.measured_codes()
    assert codes == sorted(set(codes))
    assert codes[:7] == list(range(1, 8))
    assert set(codes[7:]) == {8, 12, 15, 16, 24, 31, 32, 40, 48, 56, 63, 64, 80, 96, 112, 127}
    for bit in (8, 16, 32, 64):
        assert bit in codes and 2 * bit - 1 in codes


def test_pump_codes_keep_the_bit_weights():
    print("blocks: pump table from unequal bit weights")
    # An up DAC whose bits are 1% off in turn, and a down DAC that compresses with current
    up_weights = [1.25e-6 * (1 << bit) * (1.01 if bit % 2 else 0.99) for bit in range(7)]
    up, down = blocks.pump_currents(pump_values(up=lambda code: weighted(code, up_weights),
                                                down=lambda code: 1.25e-6 * code * (1 - 1e-4 * code)))
    for code in range(1, 128):
        assert up[code - 1] == pytest.approx(weighted(code, up_weights), rel=1e-9), code
    truth = [1.25e-6 * code * (1 - 1e-4 * code) for code in range(1, 128)]
    assert np.max(np.abs(np.array(down) / truth - 1)) < 1e-3
    assert down[95] == pytest.approx(truth[95], rel=1e-9)

    # A code of a bit's range follows the code below it, not a straight line between the anchors
    assert up[20] - up[4] == pytest.approx(up_weights[4], rel=1e-9)
    assert up[9] - up[7] == pytest.approx(up_weights[1], rel=1e-9)


def test_pump_table_short_or_garbled_fails():
    print("blocks: short and garbled pump tables")
    values = pump_values()
    del values["icp_down_40"]
    with pytest.raises(MeasureError, match="icp_down_40"):
        blocks.pump_currents(values)
    values = pump_values()
    del values["icp_up_96"]
    with pytest.raises(MeasureError, match="icp_up_96"):
        blocks.pump_currents(values)

    # An up reading with the down sign means the switches or the sense are swapped
    with pytest.raises(MeasureError):
        blocks.pump_currents(pump_values(up=lambda code: -1.25e-6 * code))
    values = pump_values()
    values["icp_up_7"] = float("nan")
    with pytest.raises(MeasureError):
        blocks.pump_currents(values)
    values = pump_values()
    values["icp_up_32"], values["icp_up_31"] = values["icp_up_31"], values["icp_up_32"]
    with pytest.raises(MeasureError, match="falls from code 31"):
        blocks.pump_currents(values)


def test_code_levels_are_binary():
    assert blocks.code_levels(32, 1.8) == [0, 0, 0, 0, 0, 1.8, 0]
    assert blocks.code_levels(5, 1.0) == [1.0, 0, 1.0, 0, 0, 0, 0]
    assert blocks.code_levels(127, 1.0) == [1.0] * 7
    assert blocks.code_levels(64, 1.8) == [0, 0, 0, 0, 0, 0, 1.8]
    with pytest.raises(ValueError):
        blocks.code_levels(128, 1.8)
    with pytest.raises(ValueError):
        blocks.code_levels(-1, 1.8)


# Noise fit

def test_flicker_white_fit_recovers_a_known_spectrum():
    print("blocks: 1/f plus white fit")
    frequencies = np.logspace(3, 8, 16)
    white, corner = 7.5e-23, 1.6e5
    psd = white * (1 + corner / frequencies)
    fitted_white, fitted_corner = blocks.fit_flicker_corner(frequencies, psd)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6)
    assert blocks_ring.fit_flicker_white(frequencies, psd) == pytest.approx((white, white * corner), rel=1e-6)


def test_flicker_white_fit_refuses_bad_spectra():
    frequencies = np.logspace(3, 8, 16)
    psd = 1e-22 * (1 + 1e5 / frequencies)
    for bad in (np.where(frequencies > 1e6, np.nan, psd), -psd):
        with pytest.raises(MeasureError):
            blocks_ring.fit_flicker_white(frequencies, bad)
    with pytest.raises(MeasureError):
        blocks_ring.fit_flicker_white(frequencies[:2], psd[:2])
    with pytest.raises(MeasureError):
        blocks.fit_flicker_corner(frequencies, 1e-18 / frequencies)


# Impulse sensitivity

def test_isf_fit_recovers_known_harmonics():
    print("blocks: ISF from synthetic phase shifts")
    phases = np.mod(np.arange(30) * blocks_ring.GOLDEN, 1.0)
    sensitivity = 1e11 + 8e12 * np.cos(2 * np.pi * phases) - 3e12 * np.sin(4 * np.pi * phases)
    coefficients = blocks_ring.fit_isf(phases, sensitivity)
    assert coefficients[0] == pytest.approx(1e11, rel=1e-6)
    assert coefficients[1] == pytest.approx(8e12, rel=1e-6)
    assert coefficients[4] == pytest.approx(-3e12, rel=1e-6)
    dc, rms = blocks_ring.isf_figures(coefficients)
    assert dc == pytest.approx(1e11, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(1e22 + (64e24 + 9e24) / 2), rel=1e-6)


def test_isf_fit_needs_kicks_over_the_whole_cycle():
    phases = np.linspace(0, 0.5, 30)
    with pytest.raises(MeasureError, match="cover"):
        blocks_ring.fit_isf(phases, np.ones(30))
    with pytest.raises(MeasureError):
        blocks_ring.fit_isf(np.linspace(0, 1, 8), np.ones(8))


def test_phase_shift_sign_and_size():
    print("blocks: phase shifts from paired edges")
    period = 1.2e-9
    edges = 8e-9 + period * np.arange(60)
    kicks = np.array([12e-9, 30e-9])
    lag = np.where(edges > kicks[0], -3e-12, 0.0) + np.where(edges > kicks[1], 5e-12, 0.0)
    shifts = blocks_ring.phase_shifts(edges, lag, kicks, period)

    # The kicked ring's edges come 3 ps early after the first kick, so its phase advances
    assert shifts[0] == pytest.approx(2 * np.pi * 3e-12 / period)
    assert shifts[1] == pytest.approx(-2 * np.pi * 5e-12 / period)


def test_kick_charge_and_phase():
    print("blocks: kick charge and phase")
    period = 1e-9
    time = np.arange(0, 20e-9, 1e-12)
    kicks = np.array([5.25e-9, 12.5e-9])
    current = np.zeros_like(time)
    current[(time >= kicks[0]) & (time < kicks[0] + 20e-12)] = -4e-15 / 20e-12
    current[(time >= kicks[1]) & (time < kicks[1] + 20e-12)] = 2e-15 / 20e-12
    charges = blocks_ring.kick_charges(time, current, kicks, period)
    assert charges == pytest.approx([4e-15, -2e-15], rel=2e-2)
    node = 0.675 + 0.6 * np.sin(2 * np.pi * time / period)
    assert blocks_ring.kick_phases(kicks, time, node, 0.675) == pytest.approx([0.25, 0.5], abs=1e-3)


def test_kick_times_spread_over_the_cycle():
    period = 1.1e-9
    times = blocks_ring.kick_times(period)
    phases = np.sort(np.mod((times - times[0]) / (period * 1.01), 1.0))
    assert np.max(np.diff(phases)) < 0.12
    assert np.min(np.diff(times)) > blocks_ring.AFTER_CYCLES[1] * period


# Phase noise from the ISF

def test_stage_noise_through_a_known_isf():
    print("blocks: phase noise of a known ISF and noise")
    points = np.arange(12) / 12
    isf = np.zeros(1 + 2 * blocks_ring.HARMONICS)
    isf[0], isf[1] = 1e11, 6e12
    white, flicker = np.full(12, 2e-23), np.full(12, 1e-17)
    groups = blocks_ring.combine(isf, points, {"xmni1": (white, flicker)}, np.ones(12), {"xmni1": "stage"})
    expected_white = 3 * (1e22 + 36e24 / 2) * 2e-23 / (8 * np.pi ** 2)
    expected_flicker = 3 * (1e11 * math.sqrt(1e-17)) ** 2 / (8 * np.pi ** 2)
    assert groups["stage"][0] == pytest.approx(expected_white, rel=1e-9)
    assert groups["stage"][1] == pytest.approx(expected_flicker, rel=1e-9)
    assert blocks_ring.phase_noise_dbc(1e4, 0.0, 1e6) == pytest.approx(-80.0)
    assert blocks_ring.phase_noise_dbc(0.0, 1e10, 1e6) == pytest.approx(-80.0)


def test_bias_noise_adds_coherently_over_the_stages():
    print("blocks: bias chain sums over three nodes before squaring")
    points = np.arange(12) / 12
    isf = np.zeros(1 + 2 * blocks_ring.HARMONICS)
    isf[0] = 1e11
    noise = (np.zeros(12), np.full(12, 1e-17))
    same = blocks_ring.combine(isf, points, {"xmpd": noise}, np.ones(12), {"xmpd": "bias"})
    assert same["bias"][1] == pytest.approx(9 * 1e22 * 1e-17 / (8 * np.pi ** 2), rel=1e-9)

    # Half the cycle pulling up and half pulling down cancels a flat sensitivity
    signs = np.where(points < 0.5, 1.0, -1.0)
    opposite = blocks_ring.combine(isf, points, {"xmpd": noise}, signs, {"xmpd": "bias"})
    assert opposite["bias"][1] < 1e-6 * same["bias"][1]
    with pytest.raises(MeasureError):
        blocks_ring.combine(isf, np.arange(10) / 10, {"xmpd": (np.zeros(10), np.zeros(10))}, np.ones(10),
                            {"xmpd": "bias"})
    with pytest.raises(MeasureError):
        blocks_ring.combine(isf, points, {"x9": noise}, np.ones(12), {"xmpd": "bias"})


def test_simple_path_scales_with_current_gain():
    print("blocks: simple path through the current gain")
    starving = {"xmps1": (1e-23, 0.0)}
    groups = {"xmps1": "starving", "xmpd": "bias"}
    result = blocks_ring.simple_path(1e9, 1.0, (1e-3, starving), (1e-3, {}), groups)
    assert result["starving"][0] == pytest.approx(1e18 / 2 * 3 * 1e-23 / (6e-3) ** 2)
    assert result["bias"] == (0.0, 0.0)
    bias = {"xmpd": (0.0, 4e-18)}
    result = blocks_ring.simple_path(1e9, 2.0, (1e-3, bias), (2e-3, bias), groups)
    amplitude = 0.5 * (2e-9 / 1e-3 + 2e-9 / 2e-3)
    assert result["bias"][1] == pytest.approx(4e18 / 2 * amplitude ** 2)
    with pytest.raises(MeasureError):
        blocks_ring.simple_path(1e9, 1.0, (-1e-3, {}), (1e-3, {}), groups)


RING_SCHEMATIC = """* ring devices as the schematic names them
.subckt other a b
XMPS1 a b a a sky130_fd_pr__pfet_01v8
.ends
.subckt txpll_vco vdd vreg vss en vctrl band0 band1 band2 out
XMPS2 ps2 pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96
+ nf=8 m=1
XMNS1 ns1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=48 nf=4
XMPI3 n3 n2 ps3 vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4
XCB21 n2 bb21 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=2 m=2
XMKN21 bb21 band1 vmid vss sky130_fd_pr__nfet_01v8 L=4 W=0.42
XMPD pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48
XRFX foot pbias vss sky130_fd_pr__res_high_po_1p41 L=12.1
XRF rx ry vss sky130_fd_pr__res_high_po_0p35 L=20
XCC n3 rx sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XMRD ry enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMST n1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMBP2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
XMFT foot en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10
XMSW10 bb10 bandb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Cw1 n1 vss 6f m=1
.ends
"""


def test_device_groups_from_the_nets():
    print("blocks: ring devices grouped by their nets")
    groups = blocks_ring.device_groups(RING_SCHEMATIC)
    assert groups == {"xmps2": "starving", "xmns1": "starving", "xmpi3": "stage", "xcb21": "stage",
                      "xmkn21": "stage", "xmpd": "bias", "xrfx": "bias", "xrf": "restorer", "xcc": "restorer",
                      "xmrd": "restorer", "xmst": "logic", "xmbp2": "logic", "xmft": "bias", "xmsw10": "stage",
                      "cw1": "stage"}


def test_extracted_devices_group_as_the_schematic():
    print("blocks: renumbered extracted devices keep their groups")
    extracted = """.subckt txpll_vco vdd vreg vss en vctrl band0 band1 band2 out
X0 nbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.35 M=4
X1 vreg pbias ps1 vreg sky130_fd_pr__pfet_01v8_lvt ad=4.2 pd=30 as=4.2 ps=30 w=28.8 l=0.35 M=7
X2 out rz vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C0 n1 n2 1.2e-15
.ends
"""
    assert blocks_ring.device_groups(extracted) == {"x0": "bias", "x1": "starving", "x2": "restorer", "c0": "stage"}


def test_device_groups_refuse_a_missing_cell_or_a_short_device():
    with pytest.raises(MeasureError):
        blocks_ring.device_groups(".subckt other a b\nXM1 a b a a sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(MeasureError):
        blocks_ring.device_groups(".subckt txpll_vco a b\nXM1 a b a sky130_fd_pr__nfet_01v8\n.ends\n")


# Raw files

RAW = """Title: * test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 2
Variables:
{variables}
Values:
{values}
"""


def write_raw(path, names, rows):
    variables = "\n".join("\t%d\t%s\tvoltage^2-density" % (index, name) for index, name in enumerate(names))
    values = "\n".join(" %d\t%s" % (index, "\n\t".join("%.6e" % value for value in row))
                       for index, row in enumerate(rows))
    path.write_text(RAW.format(count=len(names), variables=variables, values=values))


def test_contributions_keep_device_totals(tmp_path):
    print("blocks: device totals from a raw file")
    names = ["frequency", "onoise_spectrum",
             "onoise.m.xring.xmps1.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xring.xmps1.msky130_fd_pr__pfet_01v8_lvt.1overf",
             "onoise_r.xring.xrfx.x0.rbody", "onoise_r.xring.xrfx.x0.rbody_thermal",
             "onoise_r.xring.xrfx.x0.rhead", "onoise.m.xln0.msky130_fd_pr__nfet_01v8"]
    rows = [[1e3, 9, 2.0, 1.5, 3.0, 3.0, 0.5, 7.0], [1e4, 9, 1.0, 0.5, 3.0, 3.0, 0.5, 7.0]]
    write_raw(tmp_path / "noise.raw", names, rows)
    frequencies, devices = blocks_ring.read_contributions(tmp_path / "noise.raw")
    assert list(frequencies) == [1e3, 1e4]
    assert sorted(devices) == ["xmps1", "xrfx"]
    assert list(devices["xmps1"]) == [2.0, 1.0]
    assert list(devices["xrfx"]) == [3.5, 3.5]


def test_garbled_raw_file_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], [[1e3, 1.0], [1e4]])
    with pytest.raises(MeasureError):
        blocks_ring.read_raw(tmp_path / "noise.raw")
    with pytest.raises(MeasureError):
        blocks_ring.read_raw(tmp_path / "missing.raw")


# Detector

def pfd_waves(delay=250e-12, up_first=True, reset=200e-12):
    time = np.arange(0, 20e-9, 2e-12)
    edge = 15e-9
    ref = np.where(np.mod(time - 5e-9, 10e-9) < 5e-9, 1.8, 0.0) * (time >= 5e-9)
    up_lead = ((time >= edge + delay) & (time < edge + 1e-9 + delay + reset)) * 1.8
    dn_lead = ((time >= edge + 1e-9 + delay) & (time < edge + 1e-9 + delay + reset)) * 1.8
    early, late = edge + delay, edge + delay + 15e-12
    first, second = (early, late) if up_first else (late, early)
    up_zero = ((time >= first) & (time < late + reset)) * 1.8
    dn_zero = ((time >= second) & (time < late + reset)) * 1.8
    return {"time": time, "ref_lead": ref, "up_lead": up_lead, "dn_lead": dn_lead,
            "ref_zero": ref, "up_zero": up_zero, "dn_zero": dn_zero}


def test_pfd_timing_of_known_edges():
    print("blocks: detector delay, reset pulse and skew")
    delay, reset, skew = blocks.pfd_timing(pfd_waves(), 0.9, 15e-9)
    assert delay == pytest.approx(250e-12, abs=3e-12)
    assert reset == pytest.approx(200e-12, abs=3e-12)
    assert skew == pytest.approx(-15e-12, abs=3e-12)
    _, _, skew = blocks.pfd_timing(pfd_waves(up_first=False), 0.9, 15e-9)
    assert skew == pytest.approx(15e-12, abs=3e-12)


def test_pfd_timing_without_up_fails():
    waves = pfd_waves()
    waves["up_lead"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        blocks.pfd_timing(waves, 0.9, 15e-9)
    waves = pfd_waves()
    waves["dn_zero"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        blocks.pfd_timing(waves, 0.9, 15e-9)


# Band table

def linear_table(base=700e6, ratio=1.07, gain=400e6):
    controls = blocks.band_points(1.8)
    return {band: (controls, [base * ratio ** band + gain * (control - 0.8) for control in controls])
            for band in range(8)}


def test_band_points_hold_the_calibration_levels():
    assert blocks.band_points(1.8) == [0.4, 0.6, 0.8, 1.0, 1.35]
    assert blocks.band_points(1.71)[-1] == pytest.approx(1.26)


def test_band_runs_last_five_periods_of_the_band_below():
    print("blocks: band run lengths")
    assert blocks.band_stops(None, 5) == [14e-9] * 5
    stops = blocks.band_stops([500e6, 1e9, 2e9], 3)
    assert stops == pytest.approx([14e-9, 10.5e-9, 8e-9])
    for below in ([1e9, float("nan"), 1e9], [1e9, 0.0, 1e9], [1e9, 1e9]):
        with pytest.raises(MeasureError):
            blocks.band_stops(below, 3)


def test_band_commands_set_band_and_control_before_each_run():
    print("blocks: band run commands")
    lines = blocks.band_commands(1.8, 5, [(0, 0.4, 14e-9), (3, 1.0, 9e-9)])
    assert lines[:4] == ["alter vband0 dc=1.8", "alter vband1 dc=0", "alter vband2 dc=1.8", "alter vctrl dc=0.4"]
    assert lines[4] == "tran 2e-11 1.4e-08 0 2e-11"
    assert lines[5] == "wrdata band_5_0.txt v(out) i(vreg)"
    assert lines[11:13] == ["tran 2e-11 9e-09 0 2e-11", "wrdata band_5_3.txt v(out) i(vreg)"]
    deck = blocks.band_deck("h.spice", "n.spice", 1.8)
    assert "ven ens 0 pwl(0 0 5e-11 1.8)" in deck.splitlines()
    assert ".control" not in deck


class FakeRing:
    """Stands in for the interactive band run, writing a sine at FREQUENCY(band, control) for each run."""

    runs = []

    def __init__(self, deck, folder, name, cpu_limit_s):
        self.folder = folder
        self.levels = {}

    def send(self, commands, label):
        for line in commands:
            words = line.split()
            if words[0] == "alter":
                self.levels[words[1]] = float(words[2].split("=")[1])
            elif words[0] == "tran":
                stop = float(words[2])
            elif words[0] == "wrdata":
                band = sum(1 << bit for bit in range(3) if self.levels["vband%d" % bit] > 0)
                time = np.arange(0.0, stop + 1e-15, 20e-12)
                out = 0.9 + 0.9 * np.sin(2 * np.pi * FakeRing.frequency(band, self.levels["vctrl"]) * time - 0.1)
                current = np.full_like(time, -1e-3 * (1 + band))
                np.savetxt(self.folder / words[1], np.column_stack([time, out, time, current]))
                FakeRing.runs.append((band, self.levels["vctrl"], stop))

    def close(self):
        pass


def test_band_table_runs_a_slow_point_again(monkeypatch, tmp_path):
    print("blocks: band table from synthetic runs, one point slower than the band below")

    def frequency(band, control):
        if band == 3 and control == 0.4:
            return 500e6
        return 1e9 + 50e6 * band + 100e6 * control

    FakeRing.frequency, FakeRing.runs = staticmethod(frequency), []
    monkeypatch.setattr(blocks.ngspice, "Interactive", FakeRing)
    table, currents = blocks.measure_bands("h.spice", "n.spice", tmp_path, 1.8)
    for band in range(8):
        controls, freqs = table[band]
        assert freqs == pytest.approx([frequency(band, control) for control in controls], rel=2e-4), band
        assert currents[band] == pytest.approx([1e-3 * (1 + band)] * 5)
    slow = [run for run in FakeRing.runs if run[:2] == (3, 0.4)]
    assert [stop for _, _, stop in slow] == pytest.approx([5.5e-9 + 5 / frequency(2, 0.4), 14e-9])
    assert len(FakeRing.runs) == 41


def test_lock_point_picks_the_nearest_band():
    print("blocks: lock band and control voltage")
    table = linear_table()
    band, control, frequency = blocks.lock_point(table)
    centres = [700e6 * 1.07 ** band for band in range(8)]
    assert band == int(np.argmin([abs(centre - 850e6) for centre in centres]))
    assert control == pytest.approx(0.8 + (850e6 - centres[band]) / 400e6)
    assert frequency == pytest.approx(850e6)


def test_current_gain_of_known_laws():
    controls = [0.4, 0.6, 0.8, 1.0, 1.35]
    currents = np.array([1.0, 1.2, 1.4, 1.6, 1.95]) * 1e-3
    assert blocks.current_gain(controls, 5e11 * currents, currents, 0.8) == pytest.approx(1.0)
    assert blocks.current_gain(controls, 5e14 * currents ** 2, currents, 0.8) == pytest.approx(2.0, rel=0.02)
    with pytest.raises(MeasureError):
        blocks.current_gain(controls, 5e11 * currents, currents[::-1], 0.8)


def test_worst_mismatch_keeps_its_sign_in_either_order():
    print("blocks: worst pump mismatch")
    assert blocks.worst_mismatch([0.1, -0.4, 0.3]) == -0.4
    assert blocks.worst_mismatch([-0.3, 0.4, -0.1]) == 0.4
    assert blocks.mismatch_pct([1.01e-6], [0.99e-6]) == pytest.approx([2.0])
    with pytest.raises(MeasureError):
        blocks.worst_mismatch([])


def test_lock_point_takes_the_nearer_band_from_either_side():
    print("blocks: nearest band above and below the target")
    controls = blocks.band_points(1.8)
    for centres, expected in (([700e6, 835e6, 860e6], 2), ([700e6, 845e6, 870e6], 1)):
        centres = centres + [900e6 + 50e6 * band for band in range(5)]
        table = {band: (controls, [centre + 400e6 * (control - 0.8) for control in controls])
                 for band, centre in enumerate(centres)}
        assert blocks.lock_point(table)[0] == expected


def test_kick_wave_alternates():
    assert blocks_ring.kick_wave([1e-9, 2e-9], 1.0) == "pwl(0 0 1e-09 0 1.02e-09 1 2e-09 1 2.02e-09 0)"


# Jitter operating points

class Outcome:
    def __init__(self, band, v_lock):
        self.band, self.v_lock = band, v_lock


def test_operating_points_keep_each_band_and_voltage_once():
    fits = [Outcome(3, 0.88), Outcome(3, 0.88), Outcome(5, 0.79), Outcome(3, 0.70), Outcome(5, 0.79)]
    assert blocks.operating_points(fits) == [(3, 0.88), (5, 0.79), (3, 0.70)]
    assert blocks.operating_points([]) == []


def test_supply_entries_pair_noise_with_gain():
    noises = [{"band": 3, "control": 0.88, "frequency": [1e3, 1e8], "density": [1e-13, 1e-15], "vreg": 1.355}]
    gains = [{"band": 3, "control": 0.88, "gain": 929e6, "frequency": 850e6}]
    entry = blocks.supply_entries(noises, gains)[0]
    assert entry["gain"] == 929e6 and entry["density"] == [1e-13, 1e-15] and entry["ring_frequency"] == 850e6
    with pytest.raises(MeasureError):
        blocks.supply_entries(noises, [dict(gains[0], band=5)])
    with pytest.raises(MeasureError):
        blocks.supply_entries(noises, gains * 2)


def test_jitter_cases_that_fail_to_calibrate_give_no_points(monkeypatch, capsys):
    from txpll.model import fit

    def refuse(data, n, k):
        raise fit.CalibrationError("band 7 cannot reach the target")
    monkeypatch.setattr(fit, "fit", refuse)
    assert blocks.jitter_fits(None) == []
    assert "fail to calibrate" in capsys.readouterr().out


def charge_waves(delay=250e-12, reset=200e-12, skew=-15e-12):
    """Charge-run vectors of the model bench's schedule: up and dn pulses of an ideal detector."""
    schedule = fracspur.charge_schedule(blocks.CHARGE_ERRORS_S)
    time = np.arange(0, pump.FIRST_EDGE_S + len(schedule) * pump.PERIOD_S, 2e-12)
    ref, div, up, dn = (np.zeros_like(time) for _ in range(4))
    for cycle, offset in enumerate(schedule):
        edge = pump.FIRST_EDGE_S + cycle * pump.PERIOD_S
        ref[(time >= edge) & (time < edge + 5e-9)] = 1.8
        div[(time >= edge + offset) & (time < edge + offset + 5e-9)] = 1.8
        rises = (edge + delay, edge + offset + delay - skew)
        end = max(rises) + reset
        up[(time >= rises[0]) & (time < end)] = 1.8
        dn[(time >= rises[1]) & (time < end)] = 1.8
    return time, [np.zeros_like(time), ref, div, up, dn]


def test_charge_timing_of_known_edges(tmp_path):
    print("blocks: detector delay, reset pulse and skew from the charge run")
    for skew in (-15e-12, 15e-12):
        time, vectors = charge_waves(skew=skew)
        np.savetxt(tmp_path / "charge.txt", np.column_stack([column for wave in vectors for column in (time, wave)]))
        delay, reset, found = blocks.charge_timing(tmp_path, 1.8)
        assert delay == pytest.approx(250e-12, abs=3e-12)
        assert reset == pytest.approx(200e-12, abs=3e-12)
        assert found == pytest.approx(skew, abs=3e-12)


def test_charge_timing_without_its_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        blocks.charge_timing(tmp_path, 1.8)
    time, vectors = charge_waves()
    vectors[3] = np.zeros_like(time)
    np.savetxt(tmp_path / "charge.txt", np.column_stack([column for wave in vectors for column in (time, wave)]))
    with pytest.raises(MeasureError):
        blocks.charge_timing(tmp_path, 1.8)
