# Divider bench measurement tests

import numpy as np
import pytest

from txpll import divider, measure


def launch(indices, period, latency, jitter=None):
    edges = np.asarray(indices, dtype=float) * period + latency
    if jitter is not None:
        edges += np.asarray(jitter) * period
    return edges


CLOCK = np.arange(200) * 1e-9


def test_debruijn_holds_every_ordered_pair_once():
    sequence = divider.debruijn(range(5, 15))
    pairs = list(zip(sequence[:-1], sequence[1:]))
    assert len(sequence) == 101
    assert len(set(pairs)) == 100
    assert {(a, b) for a in range(5, 15) for b in range(5, 15)} == set(pairs)


def test_debruijn_of_two_symbols():
    assert divider.debruijn([0, 1]) == [0, 0, 1, 1, 0]


def test_period_counts_of_known_ratios():
    out = launch([3, 11, 20, 25, 40], 1e-9, 0.37e-9)
    assert list(divider.period_counts(CLOCK, out)) == [8, 9, 5, 15]


def test_period_counts_across_the_wrap_of_the_latency():
    out = launch([3, 11, 20, 25, 40], 1e-9, 0.95e-9, jitter=[0.04, -0.03, 0.08, -0.02, 0.0])
    assert list(divider.period_counts(CLOCK, out)) == [8, 9, 5, 15]


def test_period_counts_follow_the_clock_given():
    out = launch([3, 11, 20, 25, 40], 1e-9, 0.37e-9)
    fast = np.arange(400) * 0.5e-9
    assert list(divider.period_counts(fast, out)) == [16, 18, 10, 30]


def test_period_counts_reject_a_wandering_latency():
    out = launch([3, 11, 20, 25], 1e-9, 0.3e-9, jitter=[0.0, 0.45, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        divider.period_counts(CLOCK, out)


def test_period_counts_reject_too_few_edges():
    with pytest.raises(measure.MeasureError):
        divider.period_counts(CLOCK, [5.3e-9])
    with pytest.raises(measure.MeasureError):
        divider.period_counts([], [5.3e-9, 9.3e-9])


def test_period_counts_reject_an_irregular_clock():
    clock = CLOCK.copy()
    clock[50:] += 0.4e-9
    with pytest.raises(measure.MeasureError):
        divider.period_counts(clock, launch([3, 11, 20], 1e-9, 0.3e-9))


def test_words_at_take_the_word_valid_at_each_edge():
    words = divider.words_at([5.0, 15.0, 25.0], [10.0, 20.0], [8, 9, 10], 0.3)
    assert words == [8, 9, 10]


def test_words_at_flag_a_change_near_an_edge_on_either_side():
    assert divider.words_at([19.8, 25.0], [10.0, 20.0], [8, 9, 10], 0.3) == [None, 10]
    assert divider.words_at([20.2, 25.0], [10.0, 20.0], [8, 9, 10], 0.3) == [None, 10]


def test_words_at_reject_garbled_changes():
    with pytest.raises(measure.MeasureError):
        divider.words_at([5.0], [10.0, 20.0], [8, 9], 0.3)
    with pytest.raises(measure.MeasureError):
        divider.words_at([5.0], [20.0, 10.0], [8, 9, 10], 0.3)


def test_ratio_errors_count_wrong_unknown_and_missing_periods():
    assert divider.ratio_errors([8, 9, 10], [8, 9, 10], 3) == 0
    assert divider.ratio_errors([8, 9, 11], [8, 9, 10], 3) == 1
    assert divider.ratio_errors([8, 9, 10], [8, None, 10], 3) == 1
    assert divider.ratio_errors([8, 9], [8, 9], 4) == 2
    with pytest.raises(measure.MeasureError):
        divider.ratio_errors([8, 9], [8, 9, 10], 3)


def test_pair_changes_stay_inside_each_period():
    words = [5, 14, 7, 8, 4]
    period = 0.6e-9
    times, last = divider.pair_changes(10e-9, words, period)
    edges = 10e-9 + period * np.concatenate(([0], np.cumsum(words[:-1])))
    assert last == pytest.approx(edges[-1])
    assert np.all(times >= edges[:-1] + divider.GAP_S - 1e-15)
    assert np.all(times <= edges[1:] - divider.GAP_S + 1e-15)


def test_stream_changes_follow_the_reference_and_keep_the_gap():
    words = [8, 9, 7, 8, 10, 6, 8, 8, 9]
    ref = 10e-9
    period = ref / (sum(words[:-1]) / (len(words) - 1))
    times, last = divider.stream_changes(20e-9, words, period, ref)
    edges = 20e-9 + period * np.concatenate(([0], np.cumsum(words[:-1])))
    lead = edges[1:] - times
    assert np.diff(times) == pytest.approx(np.full(len(words) - 2, ref))
    assert np.min(lead) == pytest.approx(divider.GAP_S)
    assert np.all(lead <= ref - divider.GAP_S)
    assert np.all(times > edges[:-1])


def test_stream_changes_reject_a_drifting_ratio():
    words = [8] * 40
    with pytest.raises(measure.MeasureError):
        divider.stream_changes(0.0, words, 1.3e-9, 10e-9)


def test_bit_source_switches_only_changed_bits():
    words = [5, 6]
    assert divider.bit_source(0, [10e-9], words, 1.8).count("1.8") == 2
    assert divider.bit_source(1, [10e-9], words, 1.8).endswith("1e-08 0 1.005e-08 1.8)")
    assert divider.bit_source(2, [10e-9], words, 1.8) == "vr2 rs2 0 pwl(0 1.8)"


def test_bit_source_keeps_late_edges_apart():
    text = divider.bit_source(0, [12.3456789e-6, 12.3556789e-6], [5, 6, 5], 1.8)
    times = [float(value) for value in text[text.index("(") + 1:-1].split()[0::2]]
    assert np.all(np.diff(times) > 0)
    with pytest.raises(measure.MeasureError):
        divider.bit_source(0, [10e-9, 10.01e-9], [5, 6, 5], 1.8)


def test_pair_clock_is_ten_percent_above_the_ring():
    print("divider: pair clock")
    assert divider.pair_clock(1.954e9) == pytest.approx(2.1494e9)
    assert divider.pair_clock(1.198e9) == pytest.approx(1.3178e9)


@pytest.mark.parametrize("top", [float("nan"), 0.0, -1.5e9, 2e6, 40e9])
def test_pair_clock_needs_a_running_ring(top):
    with pytest.raises(measure.MeasureError):
        divider.pair_clock(top)


def test_deck_saves_only_its_probes():
    text = divider.deck("pairs divider run", "h.spice", "n.spice", 1.8, 1e-9, [], [9], 20e-9,
                        ["v(clk)", "v(out)", "v(pre)"], True)
    assert ".save v(clk) v(out) v(pre)" in text
    assert text.index(".save") < text.index(".tran")


def test_deck_turns_on_the_bypass_after_the_operating_point():
    text = divider.deck("pairs divider run", "h.spice", "n.spice", 1.8, 1e-9, [], [9], 20e-9,
                        ["v(clk)", "v(out)"])
    option = [line for line in text.splitlines() if line.startswith(".option")]
    assert len(option) == 1 and "bypass" not in option[0]
    lines = text.splitlines()
    assert lines.index("run") < lines.index("option bypass=1") < lines.index("resume")
    assert lines.index("stop after %d" % divider.BYPASS_AFTER_STEPS) < lines.index("run")


def test_deck_without_control_leaves_the_run_to_the_caller():
    text = divider.deck("pairs divider run", "h.spice", "n.spice", 1.8, 1e-9, [], [9], 20e-9,
                        ["v(clk)", "v(out)"], control=False)
    assert ".control" not in text and "wrdata" not in text
    assert text.rstrip().endswith(".end")
    assert "vr0 rs0 0 pwl(0 1.8)" in text and "vr1 rs1 0 pwl(0 0)" in text


def test_bit_alter_loads_only_changing_bits():
    words = [9, 13, 9]
    times = [20e-9, 30e-9]
    assert divider.bit_alter(0, times, words, 1.8) is None
    assert divider.bit_alter(3, times, words, 1.8) is None
    line = divider.bit_alter(2, times, words, 1.8)
    assert line.startswith("alter @vr2[pwl] = [ 0 0 2e-08 0 2.005e-08 1.8 3e-08 1.8 3.005e-08 0")
    assert line.endswith(" ]")


def test_bit_alter_matches_the_source_it_replaces():
    words = [5, 6, 12, 7]
    times = [10e-9, 21e-9, 33e-9]
    for bit in range(4):
        source = divider.bit_source(bit, times, words, 1.8)
        line = divider.bit_alter(bit, times, words, 1.8)
        values = source[source.index("(") + 1:-1]
        assert line is None and len(values.split()) == 2 or line.endswith("[ %s ]" % values)


def test_deck_sets_the_truncation_tolerance_given():
    text = divider.deck("stream divider run", "h.spice", "n.spice", 1.8, 1e-9, [], [9], 20e-9,
                        ["v(clk)", "v(out)"], control=False, trtol=divider.STREAM_TRTOL)
    option = [line for line in text.splitlines() if line.startswith(".option")]
    assert option == [".option %s trtol=4" % divider.SOLVER]
    assert "trtol=3" in divider.deck("pairs divider run", "h.spice", "n.spice", 1.8, 1e-9, [], [9], 20e-9,
                                     ["v(clk)", "v(out)"])
