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


DECK = """run test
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


def test_every_run_simulates_its_own_deck(tmp_path, monkeypatch):
    runs = []
    original = spice.run_here
    monkeypatch.setattr(spice, "run_here", lambda *arguments: runs.append(arguments[2]) or original(*arguments))
    first = spice.run(write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7), tmp_path / "a", "d", ["level"])
    second = spice.run(write_deck(tmp_path / "b", tmp_path / "b" / "level.spice", 0.7), tmp_path / "b", "d", ["level"])
    assert first["level"] == pytest.approx(0.7) and second["level"] == pytest.approx(0.7)
    assert runs == ["d", "d"]
    assert (tmp_path / "a" / "level.txt").is_file() and (tmp_path / "b" / "level.txt").is_file()


def test_a_run_follows_its_included_file(tmp_path):
    first = spice.run(write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7), tmp_path / "a", "d", ["level"])
    second = spice.run(write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.4), tmp_path / "a", "d", ["level"])
    assert first["level"] == pytest.approx(0.7)
    assert second["level"] == pytest.approx(0.4)


def test_a_run_without_an_expected_value_fails(tmp_path):
    deck = write_deck(tmp_path / "a", tmp_path / "a" / "level.spice", 0.7)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.run(deck, tmp_path / "a", "d", ["level", "missing"])


CASES = Path(__file__).parent / "cases" / "xhigh_po" / "continuous"
RESISTOR_DECK = """xhigh_po trial
.include {header}
v1 a 0 0.1
xr a b 0 sky130_fd_pr__res_xhigh_po w={width} l={length}
vm b 0 0
.control
op
let ohms = 0.1/i(vm)
echo "ohms = $&ohms"
.endc
.end
"""


def fixture_header(folder, temp=105, order=("parameters_res", "models_resistors"), extra=""):
    lines = ["* fixture header"] + [f".include {CASES / name}.spice" for name in order]
    lines += [f".temp {temp}" if temp is not None else "", extra]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def resistance(folder, header, width=1, length=1):
    deck = RESISTOR_DECK.format(header=header, width=width, length=length)
    return spice.run(deck, folder, "resistor", ["ohms"])["ohms"]


@pytest.mark.parametrize("order", [("parameters_res", "models_resistors"), ("models_resistors", "parameters_res")])
def test_derived_header_scales_the_xhigh_po_body_only(tmp_path, order):
    text = spice.derived_header(fixture_header(tmp_path, order=order), tmp_path / "run").read_text()
    assert "models_resistors" not in text
    assert f".include {CASES / 'parameters_res'}.spice" in text
    assert "rbody t1 t2 resbody r = {rbody*xhigh_temperature_factor*(1+0*abs(v(t1,t2)))*" in text
    assert "rbody r0 r1 {sheet_rs*l/w}" in text
    assert text.count("xhigh_temperature_factor") == 2
    assert text.rstrip().split("\n")[-1] == (".param xhigh_temperature_factor={1+(-1e-3-5e-7*sheet_rs)*(105-(25))"
                                             "+(4e-6)*(105-(25))*(105-(25))}")
    models = text.index(".subckt sky130_fd_pr__res_xhigh_po")
    parameters = text.index("parameters_res.spice")
    assert (parameters < models) == (order[0] == "parameters_res")


@pytest.mark.parametrize("order", [("parameters_res", "models_resistors"), ("models_resistors", "parameters_res")])
@pytest.mark.parametrize("temp, ohms", [(105, 200 + 1000 * 0.9056), (-20, 200 + 1000 * 1.0756), (25, 1200)])
def test_derived_header_gives_the_coefficients_in_ngspice(tmp_path, order, temp, ohms):
    header = spice.derived_header(fixture_header(tmp_path, temp=temp, order=order), tmp_path)
    assert resistance(tmp_path, header) == pytest.approx(ohms, rel=1e-4)


def test_kit_header_alone_leaves_the_body_flat(tmp_path):
    # the fixture without the derived factor shows what ngspice does with the kit's own text
    header = fixture_header(tmp_path, temp=-20)
    assert resistance(tmp_path, header) == pytest.approx(1200, rel=1e-4)


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("rbody t1 t2 resbody r = {rbody*", "rbody t1 t2 resbody r = {"), "lines starting"),
    (lambda text: text.replace("rbody t1 t2 resbody r = {rbody*(1+0*abs(v(t1,t2)))*",
                               "rbody t1 t2 resbody r = {rbody*(1+0*abs(v(t1,t2)))*\n"
                               "+ 1}\nrbody t1 t2 resbody r = {rbody*(1+0*abs(v(t1,t2)))*"), "lines starting"),
    (lambda text: text.replace(".model resbody r tc1", "* .model resbody r tc1"), ".model resbody"),
    (lambda text: text.replace(" tc2 = 4e-6", ""), ".model resbody"),
    (lambda text: text.replace(".subckt sky130_fd_pr__res_xhigh_po", ".subckt sky130_fd_pr__res_other"), "subcircuits"),
])
def test_derived_header_fails_on_a_changed_kit_file(tmp_path, change, match):
    kit = tmp_path / "kit" / "continuous" / "models_resistors.spice"
    kit.parent.mkdir(parents=True)
    kit.write_text(change((CASES / "models_resistors.spice").read_text()))
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'parameters_res.spice'}\n.include {kit}\n.temp 105\n")
    with pytest.raises(spice.HeaderError, match=match):
        spice.derived_header(header, tmp_path / "run")


@pytest.mark.parametrize("order, temp, extra, match", [
    (("parameters_res",), 105, "", "0 times"),
    (("parameters_res", "models_resistors", "models_resistors"), 105, "", "2 times"),
    (("parameters_res", "models_resistors"), None, "", "0 .temp"),
    (("parameters_res", "models_resistors"), 105, ".temp 27", "2 .temp"),
    (("parameters_res", "models_resistors"), "hot", "", "not a number"),
])
def test_derived_header_fails_on_a_changed_header(tmp_path, order, temp, extra, match):
    header = fixture_header(tmp_path, temp=temp, order=order, extra=extra)
    with pytest.raises(spice.HeaderError, match=match):
        spice.derived_header(header, tmp_path / "run")


def test_derived_header_fails_on_a_missing_kit_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path}/nokit/continuous/models_resistors.spice\n.temp 25\n")
    with pytest.raises(spice.HeaderError, match="not a file"):
        spice.derived_header(header, tmp_path / "run")


def test_derived_header_is_the_same_for_every_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(fixture_header(tmp_path)))
    first, second = spice.header(tmp_path / "one"), spice.header(tmp_path / "two" / "deeper")
    assert first != second and first.read_text() == second.read_text()


def test_kit_xhigh_po_follows_its_coefficients(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("KUTQA_CORNER", "tt")
    ohms = {}
    for temp in (-20, 25, 105):
        monkeypatch.setenv("KUTQA_TEMP", str(temp))
        folder = tmp_path / f"t{temp}"
        ohms[temp] = resistance(folder, spice.header(folder), width=5.73, length=2.7)
    assert ohms[25] == pytest.approx(983.9, rel=0.01)
    assert ohms[-20] / ohms[25] == pytest.approx(1.11, rel=0.01)
    assert ohms[105] / ohms[25] == pytest.approx(0.82, rel=0.01)


def test_crossing_overrides_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("KUTQA_SAMPLE", raising=False)
    for name, value in (("KUTQA_TEMP", "105"), ("KUTQA_VDD", "1.71"), ("KUTQA_PROCESS", "sf"), ("KUTQA_RES", "high"),
                        ("KUTQA_CAP", "low")):
        monkeypatch.setenv(name, value)
    text = spice.development_header("ff", tmp_path).read_text()
    for line in (".temp 105", ".param vdd=1.71", ".param vref=0.855", "continuous/parameters_fet_sf.spice",
                 "corners/sf.spice", "corners/sf/specialized_cells.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_cap_low.spice", "rescap/res_high__cap_low.spice",
                 "rescap/res_high__cap_low__lin.spice"):
        assert line in text
    assert "_ff" not in text and "ff.spice" not in text


def test_crossing_defaults_to_the_corner(tmp_path, monkeypatch):
    for name in ("KUTQA_TEMP", "KUTQA_VDD", "KUTQA_PROCESS", "KUTQA_RES", "KUTQA_CAP"):
        monkeypatch.delenv(name, raising=False)
    text = spice.development_header("ff", tmp_path).read_text()
    for line in (".temp -20", ".param vdd=1.89", "parameters_fet_ff.spice", "parameters_res_low.spice",
                 "rescap/res_low__cap_low.spice"):
        assert line in text


@pytest.mark.parametrize("name, value", [("KUTQA_TEMP", "hot"), ("KUTQA_TEMP", "nan"), ("KUTQA_VDD", "0"),
                                         ("KUTQA_VDD", "18"), ("KUTQA_PROCESS", "nokit"), ("KUTQA_PROCESS", "TT"),
                                         ("KUTQA_RES", "typical"), ("KUTQA_CAP", "nom")])
def test_crossing_rejects_a_garbled_value(tmp_path, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(ValueError):
        spice.development_header("ff", tmp_path)


def test_supply_follows_the_crossing_unless_signoff_sets_it(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("KUTQA_CORNER", "ff")
    monkeypatch.delenv("KUTQA_VDD", raising=False)
    assert spice.supply() == pytest.approx(1.89)
    monkeypatch.setenv("KUTQA_VDD", "1.71")
    assert spice.supply() == pytest.approx(1.71) and spice.vref() == pytest.approx(0.855)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert spice.supply() == pytest.approx(1.62) and spice.vref() == pytest.approx(0.81)
