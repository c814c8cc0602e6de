import pytest

from bustac import linearity, model_fit

# an eighth of the bench's arrivals, which keeps the run short and the floor near 1 / 64 LSB
HITS = 8192


# a gain 1% high changes the length of conversions, and with it the clk phase at which the next hit is placed
@pytest.mark.parametrize("range_name, gain", [("a", 1.0), ("b", 1.0), ("a", 1.01)])
def test_model_leaves_a_low_floor(tmp_path, range_name, gain):
    counts = model_fit.histogram(tmp_path, {"CAP_RATIO": 4.0 * gain}, range_name, HITS)
    first, last = model_fit.code_range(counts)
    result = linearity.linearity(counts, first, last)
    print(f"range {range_name}: dnl {result['dnl_lsb']:+.4f} LSB at {result['dnl_code']}, "
          f"inl {result['inl_lsb']:+.4f} LSB at {result['inl_code']}")
    assert abs(result["dnl_lsb"]) < 0.05
    assert abs(result["inl_lsb"]) < 0.05

    # every arrival is converted, and the mean bin follows the gain
    assert sum(counts.values()) == HITS
    assert counts[255] == 0
    assert model_fit.mean_bin_ps(counts, first, last, model_fit.WINDOW_NS[range_name], HITS) == pytest.approx(
        1000 * model_fit.WINDOW_NS[range_name] / 128 / gain, rel=0.002)


# the model testbench runs under Verilator, and the logic testbench and d_cosim under Icarus; a code's
# count may move by one at each of its two edges, where the draw inside the slot decides the code
def test_simulators_agree(tmp_path):
    params = {"CAP_RATIO": 4.0 * 1.01, "CURVATURE": 2e-3, "OFFSET": 1e-3}
    verilated = model_fit.histogram(tmp_path / "verilator", params, "a", 4096)
    icarus = model_fit.histogram(tmp_path / "icarus", params, "a", 4096, simulator="icarus")
    assert sum(verilated.values()) == sum(icarus.values()) == 4096
    assert max(abs(verilated[code] - icarus[code]) for code in range(256)) <= 2
