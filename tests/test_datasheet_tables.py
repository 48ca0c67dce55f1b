"""Tests of scripts/datasheet_tables.py on the stand-in run in tests/cases/datasheet_tables."""

import shutil

import pytest
from conftest import ROOT, load_script

tables = load_script("scripts/datasheet_tables.py", "khomet_datasheet_tables")

CASES = ROOT / "tests" / "cases" / "datasheet_tables"
RUN = "stand-in run of commit 0000000"
MARKDOWN_MARKERS = tables.MARKERS["markdown"]
RST_MARKERS = tables.MARKERS["rst"]

KNOWN_MARKDOWN = """\
The figures and statuses below are from the stand-in run of commit 0000000.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| gamma_conversion | at most 12.5 mV | 31.04 mV | 25.43 mV | 38.62 mV | schematic | missed on the schematic; pending: 31.0 mV at tt, 38.6 mV at fast_hot |
| threshold_typical | at least 0 V | 1.850 V at temp 27, vdd 3.3 |  |  | schematic | met on the schematic (stretch) |
| threshold_mismatch | at most 0.008 V | 0.001600 V, sigma of 20 samples |  |  | schematic | met on the schematic |
| model_agreement | at most 3 mV |  |  |  |  | not measured; pending: the model is not built yet |
| logic_bench | at most 0 | 0 |  |  | configured | met |
| tm1_headroom | at least 0.12 V |  |  | 0.2777 V at vdd 3.0 | schematic | met on the schematic |
| linearity_mismatch | at most 12.5 mV | 1.482 to 6.274 mV over 3 samples |  |  | schematic | met on the schematic |
| linearity (khomet_core) | at most 12.5 mV | 2.173 mV | 5.520 mV | 1.313 mV | layout | met |
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the stand-in run, with a README and a datasheet that carry the markers."""
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    readme = "# stand-in README\n\n{}\nold rows\n{}\n\nlast line\n".format(*MARKDOWN_MARKERS)
    (tmp_path / "README.md").write_text(readme)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.rst").write_text("Stand-in datasheet\n\n{}\n\n{}\n".format(*RST_MARKERS))
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run_tables():
    return tables.main(["--run", RUN, "--spec", "spec/khomet", "--core-spec", "spec/khomet_core"])


def outputs(project):
    return [(project / name).read_text() for name in ("README.md", "doc/datasheet.rst")]


def fails(project, capsys, words):
    before = outputs(project)
    assert run_tables() == 1
    assert words in capsys.readouterr().err
    assert outputs(project) == before


def cell(line, heading):
    return line[tables.HEADINGS.index(heading)]


# known run

def test_known_markdown_table(project):
    assert run_tables() == 0
    readme = (project / "README.md").read_text()
    begin, end = MARKDOWN_MARKERS
    assert readme == f"# stand-in README\n\n{begin}\n\n{KNOWN_MARKDOWN}\n{end}\n\nlast line\n"


def test_known_rst_table(project):
    assert run_tables() == 0
    lines = (project / "doc" / "datasheet.rst").read_text().splitlines()
    assert lines[2:7] == [RST_MARKERS[0], "", f"The figures and statuses below are from the {RUN}.", "",
                          ".. list-table::"]
    assert lines[-1] == RST_MARKERS[1]
    assert lines[lines.index("   * - linearity (khomet_core)") + 2] == "     - 2.173 mV"
    assert "     - 0.2777 V at vdd 3.0" in lines


def test_rerun_replaces_the_table(project):
    assert run_tables() == 0
    first = outputs(project)
    assert run_tables() == 0
    assert outputs(project) == first


def test_corners_land_in_their_columns(project):
    gamma, *_ = tables.table_lines([("signoff/khomet.toml", "spec/khomet")], "signoff/pending")
    assert [cell(gamma, corner) for corner in tables.CORNERS] == ["31.04 mV", "25.43 mV", "38.62 mV"]

    values = project / "spec" / "khomet" / "values.csv"
    text = values.read_text().replace("gamma_conversion,tt,", "gamma_conversion,TT,")
    text = text.replace("gamma_conversion,fast_hot,", "gamma_conversion,tt,").replace(",TT,", ",fast_hot,")
    values.write_text(text)
    gamma, *_ = tables.table_lines([("signoff/khomet.toml", "spec/khomet")], "signoff/pending")
    assert [cell(gamma, corner) for corner in tables.CORNERS] == ["38.62 mV", "25.43 mV", "31.04 mV"]


def test_number_text():
    numbers = (0.0, 0.027, 1.621079, 30.166, 970.724, 999.7, 1352.933, -0.2777)
    assert [tables.number_text(number) for number in numbers] == \
        ["0", "0.02700", "1.621", "30.17", "970.7", "999.7", "1353", "-0.2777"]


# inputs that fail

@pytest.mark.parametrize("missing", ["spec/khomet", "spec/khomet_core/values.csv", "spec/khomet/table.md",
                                     "signoff/pending", "signoff/khomet.limits.toml"])
def test_missing_input_fails(project, capsys, missing):
    path = project / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    fails(project, capsys, missing.split("/")[-1])


@pytest.mark.parametrize("line, words", [
    ("gamma_conversion,tt,31.04,mV", "has 4 fields"),
    ("gamma_conversion,tt,31.O4,mV,schematic", "no finite number"),
    ("gamma_conversion,tt,nan,mV,schematic", "no finite number"),
    ("gamma_conversion,typical,31.04,mV,schematic", "no place at the corners"),
    ("gamma_conversion,tt vdd 3.0,31.04,mV,schematic", "no place at the corners"),
    ("gamma_conversion,tt,31.04,V,schematic", "unit 'V'"),
    ("gamma_conversion,tt,31.04,mV,extracted", "netlist 'extracted'"),
    ("gamma_conversions,tt,31.04,mV,schematic", "its configuration lacks"),
    ('gamma_conversion,"tt,31.04,mV,schematic', "values.csv"),
])
def test_garbled_values_line_fails(project, capsys, line, words):
    values = project / "spec" / "khomet" / "values.csv"
    values.write_text(values.read_text().replace("gamma_conversion,tt,31.04,mV,schematic", line))
    fails(project, capsys, words)


def test_row_absent_from_table_fails(project, capsys):
    table = project / "spec" / "khomet" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("| threshold_mismatch ")))
    fails(project, capsys, "no line for row threshold_mismatch")


@pytest.mark.parametrize("status", ["passed", "met on the drawing", "met (stretch) on the schematic"])
def test_unknown_status_fails(project, capsys, status):
    table = project / "spec" / "khomet_core" / "table.md"
    table.write_text(table.read_text().replace("| met |", f"| {status} |"))
    fails(project, capsys, f"unknown status {status!r}")


@pytest.mark.parametrize("name, text", [
    ("README.md", "# stand-in README without markers\n"),
    ("README.md", "{1}\n{0}\n".format(*MARKDOWN_MARKERS)),
    ("doc/datasheet.rst", "Stand-in datasheet without markers\n"),
    ("doc/datasheet.rst", "{0}\n\n{0}\n\n{1}\n".format(*RST_MARKERS)),
])
def test_file_without_markers_fails(project, capsys, name, text):
    (project / name).write_text(text)
    fails(project, capsys, "needs the line")


def test_empty_run_text_fails(project, capsys):
    before = outputs(project)
    assert tables.main(["--run", " ", "--spec", "spec/khomet", "--core-spec", "spec/khomet_core"]) == 1
    assert "the run text is empty" in capsys.readouterr().err
    assert outputs(project) == before
