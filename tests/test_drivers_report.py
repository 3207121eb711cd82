import pytest

from knetra.drivers import drivers_report
from knetra.drivers.drivers_report import ReportError


def write_log(root, text, bench="driver_dfrbp_1", corner="typ_1p20V_25C"):
    path = root / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_figures_and_notes_come_back(tmp_path):
    write_log(tmp_path, "# closed_form pin_arrival rise: worst 0.310 of the bound at h0_1\npoints = 20\npin_arrival_rise_worst_over_bound = 0.31\n")
    figures, notes = drivers_report.bench_figures("driver_dfrbp_1", "typ_1p20V_25C", tmp_path)
    assert figures == {"points": 20.0, "pin_arrival_rise_worst_over_bound": 0.31}
    assert notes == ["closed_form pin_arrival rise: worst 0.310 of the bound at h0_1"]


@pytest.mark.parametrize("text", ["points = twenty\n", "nothing printed here\n"])
def test_a_garbled_log_fails(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(ReportError, match="command.log"):
        drivers_report.bench_figures("driver_dfrbp_1", "typ_1p20V_25C", tmp_path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ReportError, match="no log of bench driver_dfrbp_1"):
        drivers_report.bench_figures("driver_dfrbp_1", "typ_1p20V_25C", tmp_path)
