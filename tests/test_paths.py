import numpy as np
import pytest
from test_sources import evaluate

from kutqa import measure
from kutqa.characterise import clock, paths

PS = 1e-12


def values(narrow=500.0, wide=1500.0, start=8100.0, early_fall=False):
    """Edges of p and n over three periods from start, in seconds, as the deck's measures name them."""
    found = {}
    for node, high, offset in (("p", narrow, 0.0), ("n", wide, 900.0)):
        rises = [start + offset + 2000.0 * k for k in range(3)]
        falls = [rise + high for rise in rises]
        if early_fall:
            falls = [rises[0] - 2000.0 + high] + falls[:2]
        for k in range(3):
            found[f"{node}_rise{k + 1}"] = rises[k] * PS
            found[f"{node}_fall{k + 1}"] = falls[k] * PS
    return found


def test_ideal_pulses_balance():
    assert paths.figures(values())["skew_offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_offset_known_answers_in_both_directions():
    assert paths.figures(values(narrow=490.0))["skew_offset_ps"] == pytest.approx(7.5)
    assert paths.figures(values(narrow=510.0))["skew_offset_ps"] == pytest.approx(-7.5)
    assert paths.figures(values(wide=1510.0))["skew_offset_ps"] == pytest.approx(2.5)
    assert paths.figures(values(wide=1490.0))["skew_offset_ps"] == pytest.approx(-2.5)


def test_a_fall_before_the_first_rise_is_not_paired():
    found = paths.figures(values(narrow=490.0, early_fall=True))
    assert found["narrow_ps"] == pytest.approx(490.0)
    assert found["skew_offset_ps"] == pytest.approx(7.5)


def test_missing_or_garbled_edges_raise():
    found = values()
    del found["n_fall2"]
    with pytest.raises(paths.PathsError):
        paths.figures(found)
    found = values()
    for k in (1, 2, 3):
        found[f"p_fall{k}"] = found["p_rise1"] - 1e-12
    with pytest.raises(paths.PathsError):
        paths.figures(found)
    with pytest.raises(paths.PathsError):
        paths.mean_high(values(narrow=2100.0), "p")


def test_deck_measures_every_expected_edge_in_skew_mode():
    text = paths.body()
    for name in paths.expected():
        assert f".measure tran {name} " in text
    assert "xcombiner ck0 ck90 low high low rstb p n vdd 0 edge_comb" in text
    assert "xintegrator p n ck0 high low low low high outp outn vdd 0 det_integ" in text


def source_wave(text, name, times):
    """The wave of the B-source named name in the deck, and the node it drives."""
    line = next(row for row in text.split("\n") if row.startswith(f"b{name} "))
    return evaluate(line.split(" v=", 1)[1], times), line.split()[1]


@pytest.mark.parametrize("phase, first_rise", [("ck0", 1e-9), ("ck90", 1.5e-9)])
def test_clocks_come_from_the_clock_bench_sources_through_75_ohm(phase, first_rise):
    text = paths.body()
    times = np.arange(0, paths.STOP, 0.1e-12)
    wave, node = source_wave(text, f"{phase}_source", times)
    assert node == f"{phase}_source"
    assert f"r{phase}_source {phase}_source {phase} 75" in text

    # quadrature with no skew, half a period high, from the first rise to the end of the run
    rises = first_rise + paths.PERIOD * np.arange(7)
    assert measure.crossings(times, wave, 0.9, +1) == pytest.approx(rises, abs=0.05e-12)
    assert measure.crossings(times, wave, 0.9, -1) == pytest.approx(rises + paths.PERIOD / 2, abs=0.05e-12)

    # 100 ps 10-90 % edges, linear between 20 and 80 %, rounded at the corners
    tenth, ninetieth = (measure.crossings(times, wave, level, +1)[0] for level in (0.18, 1.62))
    low, high = (measure.crossings(times, wave, level, +1)[0] for level in (0.36, 1.44))
    assert high - low == pytest.approx(0.6 * clock.EDGE_10_90 / 0.8, abs=0.1e-12)
    assert ninetieth - tenth == pytest.approx(clock.EDGE_10_90, abs=3e-12)


def test_clock_pins_carry_the_lane_loads_and_no_source_sets_breakpoints():
    text = paths.body()
    for phase in ("ck0", "ck90"):
        assert f"cpins_{phase} {phase} 0 1.200e-13" in text
    assert "pulse(" not in text and "pwl(" not in text
    assert [line for line in text.split("\n") if line.startswith("v")] == ["vdd vdd 0 {vdd}", "vlow low 0 0",
                                                                          "vhigh high 0 {vdd}"]


def test_reset_releases_through_the_logic_driver_before_the_first_clock():
    text = paths.body()
    times = np.arange(0, 2e-9, 0.1e-12)
    wave, node = source_wave(text, "rstb", times)
    assert node == "rstb_source" and "rrstb rstb_source rstb 1000" in text
    release = measure.crossings(times, wave, 0.9, +1)
    assert release == pytest.approx([paths.RELEASE + clock.CODE_EDGE / 2], abs=0.05e-12)
    assert release[0] + clock.CODE_EDGE / 2 < paths.PERIOD / 2 - clock.EDGE_10_90
