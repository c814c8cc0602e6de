import pytest

from bustac import datasheet, results

ROWS = {name: {"name": name, "figure": f"bench.{name}", "unit": "ps"} for name, _, _ in datasheet.PARAMETERS}
ROWS["tac_stability"] = {"name": "tac_stability", "figure": "tac_loop.phase_margin_deg", "unit": "deg"}
ROWS["analog_power"] = {"name": "analog_power", "figure": "conversion.power_uw", "unit": "uW", "corners": ["tt"]}
ROWS["dnl_a"] = {"name": "dnl_a", "figure": "model.dnl_a_lsb", "unit": "LSB"}
ROWS["vref_memory"] = {"name": "vref_memory", "figure": "vref_memory.shift_lsb", "unit": "LSB", "corners": ["ss_cold"]}


def known_values():
    with open("tests/cases/results_values.csv") as stream:
        values = results.read_values(stream.read())
    values["analog_power"] = {"tt": [(96.9, "extracted", False)], "ff_hot": [(120.0, "extracted", False)]}
    values["vref_memory"] = {"ss_cold": [(0.15, "extracted", False)]}
    values["dnl_a"] = {corner: [(value, "extracted", False)] for corner, value in
                       (("tt", 0.02), ("ss_cold", -0.05), ("ff_hot", 0.03))}
    return values


def table_row(text, parameter):
    lines = text.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start:start + 7]]


def test_min_typ_max_over_corners_and_samples():
    text = datasheet.characteristics(ROWS, known_values(), {"model": results.MODEL}, "run x")
    width = table_row(text, "Bin width, range A")
    assert width[2:7] == ["97.2", "97.9", "105.9", "ps", "extracted core"]
    margin = table_row(text, "Integrator loop phase margin")
    assert margin[2:5] == ["59", "80.4", "80.4"]


def test_single_corner_row_names_its_corner():
    power = table_row(datasheet.characteristics(ROWS, known_values(), {}, "run x"), "Analog supply power")
    assert power[1].endswith("tt only") and power[2] == "" and power[3] == "96.9" and power[4] == ""


def test_row_of_one_other_corner_gives_its_value():
    shift = table_row(datasheet.characteristics(ROWS, known_values(), {}, "run x"), "Restore offset after a full-scale hit")
    assert shift[1].endswith("ss_cold only") and shift[2:5] == ["", "0.15", ""]


def test_model_rows_name_the_model():
    dnl = table_row(datasheet.characteristics(ROWS, known_values(), {"model": results.MODEL}, "run x"), "DNL, range A")
    assert dnl[2:7] == ["-0.05", "0.02", "0.03", "LSB", "model"]


def test_missing_row_fails():
    rows = dict(ROWS)
    del rows["bin_width_b"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics(rows, known_values(), {}, "run x")


def test_transfer_edges_follow_the_code_density():
    codes, edges = datasheet.transfer({16: 2, 17: 1, 18: 1, 255: 5, 40: 0}, "a")
    start = 6.25 + datasheet.MODEL_HIT_DELAY_NS
    assert codes == [16, 17, 18]
    assert edges == pytest.approx([start, start + 6.25, start + 6.25 * 1.5, start + 12.5])
    _, edges_b = datasheet.transfer({16: 1, 17: 3}, "b")
    assert edges_b == pytest.approx([12.5 + 0.45, 12.5 + 0.45 + 6.25, 12.5 + 0.45 + 25])


def test_empty_range_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.transfer({255: 3, 20: 0}, "a")


def test_figures_from_a_log():
    found = datasheet.read_figures("fast_ps = 14.2\nnote: text = words\njitter_ps = 40.1\n")
    assert found == {"fast_ps": 14.2, "jitter_ps": 40.1}


def test_each_plot_names_its_run():
    texts = datasheet.figures("run x", "datasheet")
    assert set(texts) == {"transfer", "linearity", "bin_width", "noise"}
    for name, text in texts.items():
        assert f".. figure:: datasheet/{name}.png" in text and text.rstrip().endswith("From run x")


def test_datasheet_tables_follow_their_run():
    assert datasheet.main(["--check"]) == 0
