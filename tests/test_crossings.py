import json

from kutqa import crossings


def test_environment_of_a_crossing():
    env = crossings.environment("ff_hot_low")
    assert env["KUTQA_PROCESS"] == "ff" and env["KUTQA_CORNER"] == "ff"
    assert env["KUTQA_TEMP"] == "105" and env["KUTQA_VDD"] == "1.71"
    assert env["KUTQA_RES"] == "low" and env["KUTQA_CAP"] == "low"
    assert crossings.environment("sf")["KUTQA_CORNER"] == "tt"


def test_verdict_against_either_limit():
    assert crossings.verdict(99.0, 100, None) == "below"
    assert crossings.verdict(101.0, 100, None) == ""
    assert crossings.verdict(-1.2, None, 1.0) == "above"
    assert crossings.verdict(0.8, None, 1.0) == ""


def test_table_marks_failures_misses_and_limits():
    records = [{"crossing": "ss_cold", "groups": {"clock": {"clock.duty_range_ps": 97.0}, "transmit": {"fail": "x"},
                                                  "receive": {}}},
               {"crossing": "sf", "groups": {"clock": {"clock.duty_range_ps": 130.0}, "transmit": {}, "receive": {}}}]
    text = crossings.table(records)
    assert "     - 97 (below limit)" in text and "     - 130" in text
    assert "     - FAIL: x" in text and "     - not measured" in text


def test_record_command_fails_on_a_failed_group(tmp_path, capsys):
    good = tmp_path / "a.json"
    good.write_text(json.dumps({"crossing": "sf", "groups": {"clock": {}, "transmit": {}, "receive": {}}}))
    bad = tmp_path / "b.json"
    bad.write_text(json.dumps({"crossing": "fs", "groups": {"clock": {"fail": "no value"}}}))
    assert crossings.main(["record", str(good)]) == 0
    assert crossings.main(["record", str(good), str(bad)]) == 1
    assert crossings.main(["nokit", "x.json"]) == 2
