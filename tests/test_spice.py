from pathlib import Path

import pytest

from kutqa import spice


def test_header_without_sample_has_mismatch_off(tmp_path, monkeypatch):
    monkeypatch.delenv("KUTQA_SAMPLE", raising=False)
    text = spice.development_header("tt", tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in text
    assert ".option seed=1" in text


def test_header_sample_switches_mismatch_on_with_its_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("KUTQA_SAMPLE", "3")
    text = spice.development_header("ss", tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=3" in text
    assert ".temp 105" in text


@pytest.mark.parametrize("sample", [0, -2, 1.5, "2"])
def test_header_rejects_a_garbled_sample(tmp_path, sample):
    with pytest.raises(ValueError):
        spice.development_header("tt", tmp_path, sample=sample)


def test_start_up_folder_is_absolute_from_a_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    env = spice.environment("run")
    folder = Path(env["SPICE_USERINIT_DIR"])
    assert folder.is_absolute()
    assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()


DECK = """store test
.include {include}
v1 a 0 {{level}}
r1 a 0 1k
.control
op
echo "level = $&v(a)"
wrdata {folder}/level.txt v(a)
.endc
.end
"""


def write_deck(folder, include, level):
    folder.mkdir(parents=True, exist_ok=True)
    include.write_text(f".param level={level}\n")
    return DECK.format(include=include, folder=folder)


def test_store_runs_a_deck_once_and_copies_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("KUTQA_DECKS", str(tmp_path / "store"))
    runs = []
    original = spice.run_here
    monkeypatch.setattr(spice, "run_here", lambda *arguments: runs.append(arguments[2]) or original(*arguments))
    first = spice.run(write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7), tmp_path / "a", "d", ["level"])
    second = spice.run(write_deck(tmp_path / "b", tmp_path / "b" / "level.spice", 0.7), tmp_path / "b", "d", ["level"])
    assert first["level"] == pytest.approx(0.7) and second["level"] == pytest.approx(0.7)
    assert runs == ["d"]
    assert (tmp_path / "b" / "level.txt").read_text() == (tmp_path / "a" / "level.txt").read_text()


def test_store_runs_again_when_an_included_file_changes(tmp_path, monkeypatch):
    monkeypatch.setenv("KUTQA_DECKS", str(tmp_path / "store"))
    first = spice.run(write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7), tmp_path / "a", "d", ["level"])
    second = spice.run(write_deck(tmp_path / "b", tmp_path / "b" / "level.spice", 0.4), tmp_path / "b", "d", ["level"])
    assert first["level"] == pytest.approx(0.7)
    assert second["level"] == pytest.approx(0.4)


def test_store_keeps_no_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("KUTQA_DECKS", str(tmp_path / "store"))
    deck = write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7)
    for attempt in range(2):
        with pytest.raises(spice.SimulationError):
            spice.run(deck, tmp_path / "a", "d", ["level", "missing"])
    assert not list((tmp_path / "store").glob("*/done"))


def test_store_checks_a_kept_run_for_its_expected_values(tmp_path, monkeypatch):
    monkeypatch.setenv("KUTQA_DECKS", str(tmp_path / "store"))
    deck = write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7)
    spice.run(deck, tmp_path / "a", "d", ["level"])
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.run(deck, tmp_path / "a", "d", ["level", "missing"])


def test_store_keeps_no_unshared_run(tmp_path, monkeypatch):
    monkeypatch.setenv("KUTQA_DECKS", str(tmp_path / "store"))
    deck = write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7)
    assert spice.run(deck, tmp_path / "a", "d", ["level"], share=False)["level"] == pytest.approx(0.7)
    assert not (tmp_path / "store").exists() or not list((tmp_path / "store").iterdir())


def test_store_key_ignores_comments_and_the_run_folder(tmp_path):
    env = {"PATH": ""}
    first = write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7)
    second = write_deck(tmp_path / "b", tmp_path / "b" / "level.spice", 0.7)
    (tmp_path / "b" / "level.spice").write_text("* the cells of another bench\n.param level=0.7\n")
    assert spice.deck_key(first, tmp_path / "a", env) == spice.deck_key(second, tmp_path / "b", env)
    (tmp_path / "b" / "level.spice").write_text("* the cells of another bench\n.param level=0.71\n")
    assert spice.deck_key(first, tmp_path / "a", env) != spice.deck_key(second, tmp_path / "b", env)
