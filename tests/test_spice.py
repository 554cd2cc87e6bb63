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
