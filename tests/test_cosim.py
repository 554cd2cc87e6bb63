import json

import numpy as np
import pytest

from kutqa import cosim, plant

# the first 20 bits of x^7 + x^6 + 1 after the all-ones state, each the XOR of the bits seven and six before it
PRBS7_HEAD = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1]


def prbs7(count):
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def words(bits, width=16):
    return [sum(bit << place for place, bit in enumerate(bits[start:start + width]))
            for start in range(0, len(bits) - width + 1, width)]


def test_sequence_known():
    assert prbs7(20) == PRBS7_HEAD
    assert prbs7(134)[127:] == prbs7(7)


def test_clean_prbs7_has_no_flags():
    assert cosim.prbs7_flags(prbs7(300)) == [0] * 293


def test_one_wrong_bit_flags_itself_and_the_bits_six_and_seven_later():
    bits = prbs7(100)
    bits[40] ^= 1
    flags = cosim.prbs7_flags(bits)
    assert [index + 7 for index, flag in enumerate(flags) if flag] == [40, 46, 47]


def test_silent_and_alternating_lines_fail():
    assert all(cosim.prbs7_flags([0] * 20))
    assert all(cosim.prbs7_flags([1] * 20))
    alternating = [0, 1] * 10
    assert cosim.prbs7_flags(alternating) == [1 - bit for bit in alternating[7:]]


def test_flags_reject_garbled_bits():
    with pytest.raises(ValueError):
        cosim.prbs7_flags([0, 1, 2, 1, 0, 1, 0, 1])
    with pytest.raises(ValueError):
        cosim.prbs7_flags([1, 0, 1])
    with pytest.raises(ValueError):
        cosim.prbs7_flags([True] * 10)


def test_clean_words_mark_the_word_that_holds_the_error():
    bits = prbs7(16 * 10)
    bits[16 * 4 + 3] ^= 1
    assert cosim.clean_words(words(bits)) == [True] * 4 + [False] + [True] * 5


def test_clean_words_reject_a_word_too_wide():
    with pytest.raises(ValueError):
        cosim.clean_words([1 << 16])


def test_each_sampler_of_an_interleaved_prbs7_is_clean():
    stream = words(prbs7(16 * 40))
    assert [cosim.sampler_errors(stream, sampler) for sampler in range(4)] == [0, 0, 0, 0]


def test_sampler_errors_belong_to_the_sampler_that_made_them():
    bits = prbs7(16 * 40)
    bits[16 * 10 + 5] ^= 1
    stream = words(bits)
    assert [cosim.sampler_errors(stream, sampler) for sampler in range(4)] == [0, 3, 0, 0]
    with pytest.raises(ValueError):
        cosim.sampler_errors(stream, 4)


def test_interleaving_out_of_order_fails_the_single_check():
    bits = prbs7(16 * 40 + 8)
    swapped = []
    for start in range(0, 16 * 40, 4):
        swapped += [bits[start], bits[start + 2], bits[start + 2], bits[start + 4]]
    assert [cosim.sampler_errors(words(swapped), sampler) for sampler in range(4)] == [0, 0, 0, 0]
    assert not any(cosim.clean_words(words(swapped))[1:])


def sweep(text):
    return [int(character == ".") for character in text]


def test_gap_centres_of_a_known_sweep():
    flags = sweep("." * 10 + "xx" + "." * 20 + "xxx" + "." * 18 + "x" + "." * 10)
    assert cosim.gap_centres(flags) == [10.5, 33.0, 53.0]
    assert cosim.sweep_text(flags) == "." * 10 + "xx" + "." * 20 + "xxx" + "." * 18 + "x" + "." * 10


def test_failing_runs_at_the_range_ends_are_no_gaps():
    assert cosim.gap_centres(sweep("xx" + "." * 30 + "x" + "." * 28 + "xxx")) == [32.0]
    assert cosim.gap_centres(sweep("xxx" + "." * 58 + "xxx")) == []


def test_a_narrow_run_inside_a_gap_counts_with_the_gap():
    # a code inside the crossing spread that passes by chance does not split the gap in two
    assert cosim.gap_centres(sweep("." * 20 + "x.x" + "." * 41)) == [21.0]
    assert cosim.gap_centres(sweep("." * 20 + "x..x" + "." * 40)) == [21.5]
    assert cosim.gap_centres(sweep("." * 20 + "x..x" + "." * 40), minimum_width=2) == [20.0, 23.0]


def test_a_narrow_run_at_a_range_end_is_a_side():
    assert cosim.gap_centres(sweep(".xx" + "." * 61)) == [1.5]
    assert cosim.gap_centres(sweep("." * 61 + "xx.")) == [61.5]
    assert cosim.gap_centres(sweep("x.xx" + "." * 60)) == []


def test_gap_centres_reject_garbled_sweeps():
    for flags in (sweep("." * 63), sweep("." * 65), [2] + [1] * 63, [True] * 64, "." * 64):
        with pytest.raises(ValueError):
            cosim.gap_centres(flags)
    for width in (0, 2.5, True):
        with pytest.raises(ValueError):
            cosim.gap_centres(sweep("." * 64), minimum_width=width)


def test_word_clocks():
    assert cosim.word_clocks(5, 161) == 156
    for start, end in ((9, 5), (5, 5), (-1, 4), (True, 4), (2.0, 4)):
        with pytest.raises(ValueError):
            cosim.word_clocks(start, end)


def test_wake_counts_to_the_first_word_after_the_last_error():
    clocks = list(range(100, 140))
    clean = [True] * 40
    clean[5] = clean[7] = False
    assert cosim.wake_word_clocks(102, clocks, clean) == 6
    clean[7] = True
    assert cosim.wake_word_clocks(102, clocks, clean) == 4
    clean = [True] * 40
    assert cosim.wake_word_clocks(102, clocks, clean) == 1


def test_wake_ignores_errors_before_the_exit():
    clocks = list(range(100, 140))
    clean = [False] * 3 + [True] * 37
    assert cosim.wake_word_clocks(110, clocks, clean) == 1


def test_wake_rejects_missing_or_garbled_input():
    clocks = list(range(100, 140))
    with pytest.raises(ValueError):
        cosim.wake_word_clocks(102, clocks, [True] * 39)
    with pytest.raises(ValueError):
        cosim.wake_word_clocks(102, clocks[::-1], [True] * 40)
    with pytest.raises(ValueError):
        cosim.wake_word_clocks(150, clocks, [True] * 40)
    with pytest.raises(ValueError):
        cosim.wake_word_clocks(102, clocks, [True] * 30 + [False] + [True] * 9)


def test_case_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="first"/><testcase name="second"><failure/></testcase>'
                    '<testcase name="third"><error/></testcase></testsuite></testsuites>')
    assert cosim.case_results(path) == {"first": True, "second": False, "third": False}
    with pytest.raises(RuntimeError):
        cosim.case_results(tmp_path / "missing.xml")
    path.write_text('<testsuites><testsuite><testcase/></testsuite></testsuites>')
    with pytest.raises(RuntimeError):
        cosim.case_results(path)


def test_numpy_values_are_written_plain():
    assert json.loads(json.dumps({"a": np.arange(3), "b": np.float64(1.5)}, default=cosim.plain)) == {"a": [0, 1, 2],
                                                                                                    "b": 1.5}
    with pytest.raises(TypeError):
        json.dumps({"a": object()}, default=cosim.plain)


def test_calibrate_rejects_bad_arguments(tmp_path):
    blocks = plant.nominal_blocks()
    with pytest.raises(ValueError):
        cosim.calibrate(blocks, 3, tmp_path)
    with pytest.raises(ValueError):
        cosim.calibrate(blocks, 2, tmp_path, case="other")
    with pytest.raises(ValueError):
        cosim.calibrate([blocks], 2, tmp_path)


def test_calibrate_raises_on_garbled_blocks(tmp_path):
    blocks = plant.nominal_blocks()
    del blocks["clock.skew_ps"]
    with pytest.raises(RuntimeError):
        cosim.calibrate(blocks, 2, tmp_path)


def test_one_build_serves_every_call_of_a_process(tmp_path, monkeypatch):
    builds = []

    def fake_build(folder):
        builds.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.vvp").write_text("built")
        return folder

    monkeypatch.setattr(cosim, "build", fake_build)
    monkeypatch.setattr(cosim, "process_builds", {})
    first = cosim.process_build(tmp_path / "first")
    assert cosim.process_build(tmp_path / "second") == first == tmp_path / "first"
    assert builds == [tmp_path / "first"]

    # a build that has gone, or RTL that has changed, is built again
    (first / "sim.vvp").unlink()
    assert cosim.process_build(tmp_path / "third") == tmp_path / "third"
    monkeypatch.setattr(cosim, "source_digest", lambda: "changed")
    assert cosim.process_build(tmp_path / "fourth") == tmp_path / "fourth"
    assert builds == [tmp_path / "first", tmp_path / "third", tmp_path / "fourth"]


def test_digest_follows_the_rtl(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "kutqa_pkg.sv").write_text("package kutqa_pkg; endpackage\n")
    (rtl / "kutqa_logic.sv").write_text("module kutqa_logic; endmodule\n")
    monkeypatch.setattr(cosim, "RTL", rtl)
    before = cosim.source_digest()
    (rtl / "kutqa_logic.sv").write_text("module kutqa_logic; wire a; endmodule\n")
    assert cosim.source_digest() != before
    (rtl / "kutqa_pkg.sv").unlink()
    with pytest.raises(FileNotFoundError):
        cosim.source_digest()


def test_build_of_garbled_rtl_fails(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "kutqa_pkg.sv").write_text("package kutqa_pkg; endpackage\n")
    (rtl / "kutqa_logic.sv").write_text("module kutqa_logic; wire a endmodule\n")
    monkeypatch.setattr(cosim, "RTL", rtl)
    with pytest.raises(RuntimeError):
        cosim.build(tmp_path / "build")
    assert not (tmp_path / "build" / "sim.vvp").exists()


def test_simulation_without_a_build_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cosim.simulate(tmp_path / "run", ["reset_known"], {}, tmp_path / "nothing")
