# Modulator co-simulation tests
import os
from pathlib import Path

import numpy as np
import pytest

from txpll import ngspice
from txpll.cosim import CosimError, modulator
from txpll.model.mash import output

ROOT = ngspice.ROOT

FOLDER = ROOT / "build" / "mash" / "cosim"
MODELS = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
N_INT = 8
K_FRAC = 254
CYCLES = 60
PERIOD = 10e-9
VDD = 1.8
RATIO = ["ratio3", "ratio2", "ratio1", "ratio0"]
BUFFERED = ["out3", "out2", "out1", "out0"]


def deck(lines):
    models = Path(MODELS.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    assert models.is_file(), "missing %s" % models
    buffers = []
    for node, out in zip(RATIO, BUFFERED):
        bit = node[-1]
        buffers.append("xbuf%s %s 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2" % (bit, node, out))
        buffers.append("xload%s %s 0 0 vdd vdd load%s sky130_fd_sc_hd__inv_1" % (bit, out, bit))
    return "\n".join([
        "* Modulator co-simulation through kit buffers",
        ".lib %s tt" % models,
        ".include %s" % ngspice.stdcells(),
        "vdd vdd 0 %g" % VDD,
        "vref source 0 pulse(0 %g 2n 100p 100p 4.9n %g)" % (VDD, PERIOD),
        "rref source ref 50",
        *lines,
        *buffers,
        ".control",
        "tran 5p %g 0 20p" % ((CYCLES + 1) * PERIOD),
        "wrdata waves.txt v(ref) %s" % " ".join("v(%s)" % node for node in BUFFERED),
        ".endc",
        ".end",
        "",
    ])


def crossings(time, voltage, rising):
    above = voltage > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (VDD / 2 - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def test_ratio_through_kit_buffers():
    print("compiling the modulator at N = %d, k = %d" % (N_INT, K_FRAC))
    lines = modulator(FOLDER, N_INT, K_FRAC, "ref", RATIO)

    print("running ngspice over %d reference cycles" % CYCLES)
    ngspice.run(deck(lines), FOLDER, "cosim", cpu_limit_s=300)
    waves = ngspice.read_wrdata(FOLDER / "waves.txt", ["ref"] + BUFFERED)
    time = waves["time"]

    # Read the ratio 4 ns after each falling edge of the reference
    edges = crossings(time, waves["ref"], rising=False)
    falls = edges[edges + 4e-9 < time[-1]]
    assert len(falls) >= 50, "only %d falling edges" % len(falls)
    samples = np.searchsorted(time, falls + 4e-9)
    ratio = sum((waves[node][samples] > VDD / 2).astype(int) << (3 - bit)
                for bit, node in enumerate(BUFFERED))
    expected = N_INT + output(K_FRAC, len(falls))
    print("ratios read:", " ".join(str(value) for value in ratio[:20]), "...")
    assert np.array_equal(ratio, expected), "ratio differs from the model at edge %d" % (
        np.nonzero(ratio != expected)[0][0])

    # Check that every bit changes within 2.5 ns after a falling edge
    changes = np.sort(np.concatenate([
        np.concatenate([crossings(time, waves[node], True), crossings(time, waves[node], False)])
        for node in BUFFERED]))
    changes = changes[changes > edges[0] - PERIOD / 2]
    assert len(changes) > 20, "only %d ratio changes" % len(changes)
    latest = edges[np.searchsorted(edges, changes) - 1]
    delay = changes - latest
    print("%d bit changes, %.0f to %.0f ps after the falling edge"
          % (len(changes), delay.min() * 1e12, delay.max() * 1e12))
    assert np.all(changes > edges[0]), "a bit changed before the first falling edge"
    assert np.all((delay > 0) & (delay < 2.5e-9))


@pytest.mark.parametrize("n_int,k_frac,nodes", [
    (8, 509, RATIO),
    (16, 254, RATIO),
    (8, -1, RATIO),
    (8, 254, RATIO[:3]),
])
def test_rejects_bad_request(n_int, k_frac, nodes):
    with pytest.raises(CosimError):
        modulator(FOLDER, n_int, k_frac, "ref", nodes)


def test_a_folder_with_capitals_runs(tmp_path):
    print("running the modulator from a folder whose name holds capitals")
    folder = tmp_path / "Run_Folder"
    lines = modulator(folder, N_INT, K_FRAC, "ref", RATIO)
    assert any('sim_args=["mash_n8_k254.vvp"]' in line for line in lines)
    text = deck(lines).replace("tran 5p %g 0 20p" % ((CYCLES + 1) * PERIOD), "tran 5p 60n 0 20p")
    ngspice.run(text, folder, "cosim", cpu_limit_s=300)
    waves = ngspice.read_wrdata(folder / "waves.txt", ["ref"] + BUFFERED)
    late = waves["time"] > 40e-9
    assert any(np.any(waves[node][late] > VDD / 2) for node in BUFFERED), "the modulator never drove a ratio bit"
