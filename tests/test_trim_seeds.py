import pytest

from oshen_tile.report import ReportError, load_values
from oshen_tile.studies.trim_seeds import ROWS, Sample, beyond, predicted, read, samples, smallest_reach

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, corner_samples):
    lines = [HEADER]
    for corner, found in corner_samples.items():
        untrimmed, reach, residual = ROWS[corner]
        for number, (u, h, r) in enumerate(found, start=1):
            lines += [f"{untrimmed},{corner} sample {number},{u},mV,layout\n",
                      f"{reach},{corner} sample {number},{h},mV,layout\n",
                      f"{residual},{corner} sample {number},{r},mV,layout\n"]
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    return path


# PREDICTION
def test_sample_within_reach_keeps_its_residual():
    found = [Sample(5.0, 10.0, 1.0), Sample(-5.0, 10.0, -1.0)]
    assert predicted(found) == pytest.approx(3 * 2 ** 0.5)


def test_sample_beyond_reach_keeps_the_excess_with_its_sign():
    found = [Sample(14.0, 10.0, 0.5), Sample(-14.0, 10.0, -0.5)]
    assert predicted(found) == pytest.approx(3 * (32 ** 0.5))


def test_prediction_just_past_the_limit():
    # residuals 0 and x give |mean| + 3 sigma of 2.6213 x, which passes 10 mV at x = 3.815 mV
    assert predicted([Sample(0.0, 10.0, 0.0), Sample(13.85, 10.0, 0.0)]) > 10.0
    assert predicted([Sample(0.0, 10.0, 0.0), Sample(13.78, 10.0, 0.0)]) < 10.0


def test_beyond_counts_both_signs():
    found = [Sample(10.1, 10.0, 0), Sample(-10.1, 10.0, 0), Sample(9.9, 10.0, 0)]
    assert len(beyond(found)) == 2


def test_smallest_reach_in_both_orders():
    small = [Sample(0, 5.0, 0), Sample(0, 6.0, 0)]
    large = [Sample(0, 9.0, 0), Sample(0, 8.0, 0)]
    assert smallest_reach({"tt": large, "ss_cold": small}) == "ss_cold"
    assert smallest_reach({"ss_cold": small, "tt": large}) == "ss_cold"
    assert smallest_reach({"tt": small, "ss_cold": large}) == "tt"


def test_one_sample_is_refused():
    with pytest.raises(ReportError, match="two samples"):
        predicted([Sample(1.0, 1.0, 0.0)])


# VALUES FILE
def test_values_are_read_by_sample(tmp_path):
    path = values_file(tmp_path, {corner: [(1.0, 2.0, 0.1), (3.0, 2.0, 0.2)] for corner in ROWS})
    found = read(path)
    assert found["ss_cold"][1] == Sample(3.0, 2.0, 0.2)


def test_missing_corner_is_refused(tmp_path):
    path = values_file(tmp_path, {"tt": [(1.0, 2.0, 0.1), (3.0, 2.0, 0.2)]})
    with pytest.raises(ReportError, match="no per-sample values for ss_cold"):
        read(path)


def test_sample_lacking_a_row_is_refused(tmp_path):
    path = values_file(tmp_path, {"tt": [(1.0, 2.0, 0.1)]})
    path.write_text(path.read_text() + "offset_untrimmed,tt sample 2,4.0,mV,layout\n")
    with pytest.raises(ReportError, match="lack one of"):
        samples(load_values(path), "tt")


def test_garbled_value_is_refused(tmp_path):
    path = values_file(tmp_path, {"tt": [(1.0, 2.0, 0.1)]})
    path.write_text(path.read_text().replace(",1.0,", ",1.o,"))
    with pytest.raises(ReportError, match="unreadable value"):
        samples(load_values(path), "tt")


def test_statistic_row_is_refused(tmp_path):
    path = values_file(tmp_path, {"tt": [(1.0, 2.0, 0.1)]})
    path.write_text(path.read_text() + "offset_each,\"tt, 3sigma of 40 samples\",5.0,mV,layout\n")
    with pytest.raises(ReportError, match="not at a sample"):
        samples(load_values(path), "tt")


def test_missing_values_file_is_refused(tmp_path):
    with pytest.raises(ReportError, match="no signoff values"):
        read(tmp_path / "values.csv")
