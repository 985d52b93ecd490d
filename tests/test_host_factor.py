# Host speed reference tests
import pytest

from txpll import hostfactor, ngspice


def test_factor_is_this_host_over_the_budget_host():
    assert hostfactor.factor(43.0, 21.5) == pytest.approx(2.0)
    assert hostfactor.factor(10.75, 21.5) == pytest.approx(0.5)


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan"), None, "21"])
def test_factor_refuses_a_garbled_time(value):
    with pytest.raises(hostfactor.HostError):
        hostfactor.factor(value)


def test_deck_is_a_closed_ring_of_the_kit_devices():
    deck = hostfactor.reference_deck()
    assert "sky130.lib.spice tt" in deck
    assert "x%d n%d n1 vdd inv" % (hostfactor.STAGES, hostfactor.STAGES) in deck
    assert deck.count(" inv\n") == hostfactor.STAGES


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(hostfactor.HostError):
        hostfactor.reference_deck(str(tmp_path / "nokit"))


def test_a_run_without_its_period_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: "tran done\n")
    with pytest.raises(hostfactor.HostError):
        hostfactor.measure(tmp_path)


def test_a_ring_that_runs_at_the_wrong_speed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: "period = 9.5e-10\n")
    with pytest.raises(hostfactor.HostError):
        hostfactor.measure(tmp_path)
