"""The README's results table from a run's spec/table.md, values.csv and report.json."""

import pathlib
import shutil

import pytest

from onarampstretch import results_table as rt

CASES = pathlib.Path(__file__).parent / "cases"
CASE = CASES / "results"


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edited_copy(tmp_path, name, old, new):
    """A copy of the case with one text replaced in the file NAME under its spec/ folder."""
    folder = run_copy(tmp_path)
    path = folder / "spec" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def table(folder):
    return rt.results(CASE / "config.toml", folder, root=CASES)


def test_rows_named_in_table_order_with_included_rows():
    rows = table(CASE)
    assert [row["name"] for row in rows] == ["timing_noise", "timing_noise_stretch"]
    assert rows[0]["Worst"] == "10.591" and rows[0]["Where"] == "tt temp=85.0" and rows[0]["cases"] == 2


def test_markdown_carries_run_verdicts_and_units():
    text = rt.markdown(table(CASE), [rt.read_verdict(CASE), ("core", "FAIL", True)], "CI run of 0000000, 2026-12-21")
    assert "From the CI run of 0000000, 2026-12-21. Verdicts: onarampstretch SIGNOFF PASS, core SIGNOFF FAIL (release)." in text
    assert "| timing_noise | at most 40 ps | 10.591 ps | tt temp=85.0 | 10.309 to 10.591 ps | 2 | met on the schematic |" in text
    assert text.startswith(rt.BEGIN) and text.rstrip().endswith(rt.END)


def test_readme_block_replaced_and_the_rest_kept():
    text = f"head\n{rt.BEGIN}\nold\n{rt.END}\ntail\n"
    assert rt.replace_block(text, f"{rt.BEGIN}\nnew\n{rt.END}\n") == f"head\n{rt.BEGIN}\nnew\n{rt.END}\ntail\n"
    with pytest.raises(rt.ResultsError):
        rt.replace_block("head\ntail\n", "block")
    with pytest.raises(rt.ResultsError):
        rt.replace_block(f"{rt.END}\n{rt.BEGIN}\n", "block")


def test_worst_not_among_the_rows_values_fails(tmp_path):
    # a worst of the other row's size (a factor of two) is caught
    folder = edited_copy(tmp_path, "table.md", "| 10.591 | ps | tt temp=85.0 | 10.309 | 10.591 | met on the schematic |",
                         "| 21.182 | ps | tt temp=85.0 | 10.309 | 21.182 | met on the schematic |")
    with pytest.raises(rt.ResultsError, match="worst 21.182"):
        table(folder)


def test_row_unknown_to_the_configuration_fails(tmp_path):
    folder = edited_copy(tmp_path, "table.md", "stretch goal", "stretch target")
    with pytest.raises(rt.ResultsError, match="no row of"):
        table(folder)


@pytest.mark.parametrize("name, change", [
    ("table.md", lambda text: text.replace("| met on the schematic (stretch) |", "|")),
    ("table.md", lambda text: text.replace("| Row | Limit |", "| Row | Bar |")),
    ("table.md", lambda text: text.splitlines()[0] + "\n"),
    ("values.csv", lambda text: text.replace("10.3086", "ten")),
    ("values.csv", lambda text: text.replace("row,where", "name,where")),
    ("values.csv", lambda text: text.replace(",ps,schematic\n", ",ps\n", 1)),
    ("values.csv", lambda text: "row,where,value,unit,netlist\n"),
])
def test_garbled_tables_fail(tmp_path, name, change):
    folder = run_copy(tmp_path)
    path = folder / "spec" / name
    path.write_text(change(path.read_text()))
    with pytest.raises(rt.ResultsError):
        table(folder)


@pytest.mark.parametrize("missing", ["spec/table.md", "spec/values.csv"])
def test_missing_table_fails(tmp_path, missing):
    folder = run_copy(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(rt.ResultsError, match="no "):
        table(folder)


def test_missing_or_garbled_report_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "report.json").write_text('{"name": "onarampstretch"}')
    with pytest.raises(rt.ResultsError, match="no name or verdict"):
        rt.read_verdict(folder)
    (folder / "report.json").write_text("{")
    with pytest.raises(rt.ResultsError):
        rt.read_verdict(folder)
    (folder / "report.json").unlink()
    with pytest.raises(rt.ResultsError, match="no report"):
        rt.read_verdict(folder)


def test_configuration_with_shared_about_text_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "a"\nabout = "same"\n[[spec]]\nname = "b"\nabout = "same"\n')
    with pytest.raises(rt.ResultsError, match="share"):
        rt.read_rows(config, root=tmp_path)


def test_command_exits_on_error(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        rt.main(["--config", str(CASE / "config.toml"), "--root", str(CASES), "--folder", str(tmp_path),
                 "--run", "CI run"])
    assert "results table: no table" in str(stop.value)


def test_command_writes_the_readme_block(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text(f"# design\n{rt.BEGIN}\nold\n{rt.END}\n## Use\n")
    rt.main(["--config", str(CASE / "config.toml"), "--root", str(CASES), "--folder", str(CASE),
             "--run", "CI run of 0000000", "--codes", "--write", str(readme)])
    text = readme.read_text()
    assert "\nold\n" not in text and "| timing_noise_stretch |" in text and text.endswith("## Use\n")
    assert capsys.readouterr().out.startswith(rt.BEGIN)


def test_codes_of_every_corner_in_the_configurations_order():
    codes = rt.corner_codes(CASE / "config.toml", CASE, root=CASES)
    assert codes == [("tt", [4.2, 5.1, 6.0, 6.9, 7.8], [34, 41, 48, 55, 62]),
                     ("ss_cold", [4.2, 5.1, 6.0, 6.9, 7.8], [33, 41, 48, 55, 61])]
    text = rt.markdown(table(CASE), [rt.read_verdict(CASE)], "CI run", codes)
    assert "| Interval (ns) | 4.2 | 5.1 | 6 | 6.9 | 7.8 |" in text
    assert text.index("| tt | 34 | 41 | 48 | 55 | 62 |") < text.index("| ss_cold | 33 | 41 | 48 | 55 | 61 |")


def test_corner_without_a_channel_log_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "spec" / "channel" / "ss_cold" / "run.log").unlink()
    with pytest.raises(rt.ResultsError, match="channel at ss_cold: no channel log"):
        rt.corner_codes(CASE / "config.toml", folder, root=CASES)


def test_channel_log_with_a_garbled_record_fails(tmp_path):
    folder = edited_copy(tmp_path, "channel/tt/run.log", "code 48 overflow 0\nconversion 11",
                         "code 4x8 overflow 0\nconversion 11")
    with pytest.raises(rt.ResultsError, match="channel at tt"):
        rt.corner_codes(CASE / "config.toml", folder, root=CASES)


def test_row_that_no_run_measured_is_kept_with_its_status(tmp_path):
    # signoff writes empty worst, where and range cells for a row with no values
    folder = edited_copy(tmp_path, "table.md",
                         "| at most 20 | 10.591 | ps | tt temp=85.0 | 10.309 | 10.591 | met on the schematic (stretch) |",
                         "| at most 20 |  | ps |  |  |  | not measured (stretch) |")
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("timing_noise_stretch,")))
    rows = table(folder)
    assert rows[1]["cases"] == 0
    assert "| timing_noise_stretch | at most 20 ps | none |  |  | 0 | not measured (stretch) |" in rt.markdown(rows, [], "CI run")


def test_empty_worst_of_a_row_with_values_fails(tmp_path):
    folder = edited_copy(tmp_path, "table.md", "| at most 20 | 10.591 |", "| at most 20 |  |")
    with pytest.raises(rt.ResultsError, match="worst of timing_noise_stretch"):
        table(folder)


def test_pipe_inside_a_cell_is_read_as_text():
    assert rt._cells(r"| a \| b | c |") == ["a | b", "c"]
    with pytest.raises(rt.ResultsError):
        rt._cells("| a | b")


def test_ratio_unit_is_left_out(tmp_path):
    folder = run_copy(tmp_path)
    for name in ("table.md", "values.csv"):
        path = folder / "spec" / name
        path.write_text(path.read_text().replace("| ps |", "| 1 |").replace(",ps,", ",1,"))
    text = rt.markdown(table(folder), [], "CI run")
    assert "| timing_noise | at most 40 | 10.591 | tt temp=85.0 | 10.309 to 10.591 | 2 |" in text
