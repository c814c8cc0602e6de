import pytest

from bustac import results

ROWS = {
    "bin_width_a": {"name": "bin_width_a", "min": 89.88, "max": 105.47, "unit": "ps"},
    "tac_stability": {"name": "tac_stability", "min": 60, "unit": "deg"},
    "analog_power": {"name": "analog_power", "max": 150, "unit": "uW", "corners": ["tt"]},
}


def known_values():
    with open("tests/cases/results_values.csv") as stream:
        return results.read_values(stream.read())


def test_rows_by_corner_and_source():
    values = known_values()
    assert [figure for figure, _, _ in values["bin_width_a"]["tt"]] == [97.2, 98.6]
    assert values["bin_width_a"]["tt"][0][1] == "extracted"
    assert values["tac_stability"]["ff_hot"] == [(59.0, "schematic", False)]


def test_table_states_each_row():
    lines = results.table(ROWS, known_values(), {"tac_stability"}, "run x").splitlines()
    assert lines[0] == "Written from the values.csv of run x."
    width = next(line for line in lines if line.startswith("| bin_width_a"))
    assert "97.2 to 98.6 (2 samples)" in width and "105.9 (1 samples)" in width and "| missed |" in width
    stability = next(line for line in lines if line.startswith("| tac_stability"))
    assert "| 80.4 | not run | 59 |" in stability and stability.endswith("| missed, listed as pending |")
    power = next(line for line in lines if line.startswith("| analog_power"))
    assert "| not run | not judged | not judged |" in power


def test_model_rows_name_the_model():
    rows = {"dnl_a": {"name": "dnl_a", "figure": "model.dnl_a_lsb", "max": 0.5, "unit": "LSB"}}
    values = {"dnl_a": {"tt": [(0.1, "extracted", False)]}}
    sources = {"model": "model, fitted to block runs of the extracted core"}
    line = results.table(rows, values, set(), "run x", sources).splitlines()[-1]
    assert line.startswith("| dnl_a |") and "| model, fitted to block runs of the extracted core |" in line


def test_spread_in_either_order():
    assert results.cell_text([(98.6, "extracted", True), (97.2, "extracted", True)]) == "97.2 to 98.6 (2 samples)"
    assert results.cell_text([(97.2, "extracted", True), (98.6, "extracted", True)]) == "97.2 to 98.6 (2 samples)"


def test_verdict_sees_both_bounds():
    assert results.verdict(ROWS["bin_width_a"], [89.0]) == "missed"
    assert results.verdict(ROWS["bin_width_a"], [106.0]) == "missed"
    assert results.verdict(ROWS["bin_width_a"], [97.7]) == "met"


@pytest.mark.parametrize("text", ["", "row,where,value\n", "row,where,value,unit,netlist\nx,tt,abc,ps,schematic\n",
                                  "row,where,value,unit,netlist\nx,tt,1.0,ps\n",
                                  "row,where,value,unit,netlist\nx,tt,1.0,ps,guess\n"])
def test_garbled_values_fail(text):
    with pytest.raises(results.ResultsError):
        results.read_values(text)


def test_section_needs_its_markers():
    with pytest.raises(results.ResultsError):
        results.replace_section("no markers here", "table")
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_section(text, "new") == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"


def test_pending_keys():
    assert results.pending_rows("bustac:spec:noise the reason\ncore_layout other\n") == {"noise"}


def test_readme_table_follows_its_run():
    arguments = ["--values", "doc/results/bustac.values.csv", "doc/results/core.values.csv",
                 "--config", "signoff/bustac.toml", "signoff/core.toml", "--label", "doc/results/run.txt", "--check"]
    assert results.main(arguments) == 0
