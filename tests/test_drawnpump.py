# Drawn pump bench tests
import pytest

from txpll import drawnpump, ngspice
from txpll.measure import MeasureError


def figures(worst):
    return {"mismatch_max": abs(worst), "mismatch_worst": worst}


@pytest.mark.parametrize("order", [(8, 32, 63), (63, 32, 8)])
def test_worst_code_in_either_order(order):
    print("drawn pump: -1.4% at code 32 outweighs +0.9% and +1.2%, whatever the order of the codes")
    values = {8: figures(0.9), 32: figures(-1.4), 63: figures(1.2)}
    results = {code: values[code] for code in order}
    assert drawnpump.worst_code(results) == (32, -1.4)


def test_worst_code_refuses_no_codes():
    with pytest.raises(MeasureError):
        drawnpump.worst_code({})


def test_window_deck_sweeps_every_code_without_draw_probes(tmp_path):
    print("drawn pump: one window deck sweeps codes 8, 32 and 63, without the schematic's draw probes")
    deck = drawnpump.window_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, (8, 32, 63))
    assert "echo draw_" not in deck
    assert deck.count("dc vhold") == 6
    for code in (8, 32, 63):
        assert "wrdata window%d_up.txt" % code in deck and "wrdata window%d_down.txt" % code in deck
    assert "vicp3 icp3_src 0 dc 1.8" in deck and "vicp2 icp2_src 0 dc 0" in deck
    assert "xbias " in deck and "xcp " in deck and "xlf " not in deck

    # Check that each code's bits are set ahead of its own sweeps
    control = deck.splitlines()
    for code in (8, 32, 63):
        sweep = control.index("wrdata window%d_up.txt i(vhold) v(vcp) v(xcp.vidle)" % code)
        alters = [line for line in control[:sweep] if line.startswith("alter vicp")][-7:]
        assert alters == ["alter vicp%d dc=%g" % (bit, 1.8 * ((code >> bit) & 1)) for bit in range(7)]


def test_cells_file_reads_pump_and_bias(tmp_path, monkeypatch):
    bias = tmp_path / "bias.spice"
    bias.write_text(".subckt txpll_bias\n.ends\n")
    monkeypatch.setattr(drawnpump, "BIAS_NETLIST", bias)
    path = drawnpump.cells_file(tmp_path / "pump.spice", tmp_path)
    assert path.read_text().splitlines()[1:] == [".include %s" % (tmp_path / "pump.spice"), ".include %s" % bias]


def test_cells_file_fails_without_the_bias_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(drawnpump, "BIAS_NETLIST", tmp_path / "missing.spice")
    with pytest.raises(ngspice.SimulationError):
        drawnpump.cells_file(tmp_path / "pump.spice", tmp_path)
