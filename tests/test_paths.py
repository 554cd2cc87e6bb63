import pytest

from kutqa.characterise import paths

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
