import pytest

from knetra.drivers import driver, drivers_report, models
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


CORNER, CELL = "typ_1p20V_25C", "sg13g2_dfrbp_1"
OUTSIDE = "series 1 kohm into 1 pF"
BINDING = "CLK: line Metal3 W 0.2 um S 0.21 um, 1500 um, inner C_g + 4 C_c, receiver 10 fF, 20 ps, far_slew_s"


def driver_section():
    rise = {"edge": "rise", "r_driver_ohm": 1234.5, "r_cap_ohm": 1500.0, "share_of_cap": 0.823, "c_driver_f": 12.5e-15,
            "fit": "minimax", "fit_worst_over_bound": 0.4321, "fit_rms_over_bound": 0.1234, "fit_binding_load": BINDING,
            "fit_evaluations": 185, "fit_failed_trials": 2, "tables": {}}
    # pin arrival 126 ps against ngspice's 110 ps: |16| / max(5% of 110, 2) ps = 2.909 of the bound
    worst, point, count = driver.worst_over_bound([(f"CLK: {OUTSIDE}, 50 ps", 126e-12, 110e-12),
                                                   (f"CLK: {OUTSIDE}, 600 ps", 300e-12, 290e-12)])
    measured = {"rise": {"pin_arrival": {"worst_over_bound": worst, "point": point, "points": count}},
                "fall": {"far_slew": {"worst_over_bound": 0.75, "point": f"CLK: {OUTSIDE}, 600 ps", "points": 2}}}
    return {"arcs": ["CLK rising_edge"], "edges": {"rise": rise},
            "left_out": {"fall": {"pin_arrival": {"worst_over_bound": 1.25, "point": "CLK: lumped 2 fF, 50 ps", "points": 20}}},
            "domain": {"lumped_ff": [1.0, 2391.004], "top": "2391.0 fF", "series_ohm_most": 38.2, "length_um": [50.0, 2000.0],
                       "receivers_ff": 20.0,
                       "lines": {"Metal3": {"widths_um": [0.2, 0.5], "ohm_per_um": [0.176, 0.44], "ff_per_um": [0.00484, 0.921868],
                                            "via_stack_ohm": 18.0},
                                 "TopMetal1": {"widths_um": [1.64, 3.28], "ohm_per_um": [0.005488, 0.010976],
                                               "ff_per_um": [0.019554, 0.380793], "via_stack_ohm": 38.2}}},
            "outside_domain": {"loads": [OUTSIDE], "refusal": [f"load '{OUTSIDE}' at {CORNER}: series 1000 ohm over 38.2 ohm"],
                               "measured": measured}}


def write_model(root, section, cell=CELL):
    models.write_section(CORNER, cell, "driver", section, "test", root)
    models.write_section(CORNER, cell, "receiver", {"pins": {"D": {"rise": {"c_l_ff": 1.5}, "fall": {"c_l_ff": 1.6}}}}, "test", root)


@pytest.fixture
def report_of(tmp_path, monkeypatch):
    monkeypatch.setattr(drivers_report, "ceff_rounds", lambda section, corner: {"rise": (1, 3)})
    figures = "".join(f"{form}_{quantity}_rise_worst_over_bound = 0.5\n" for form in ("closed_form", "playback")
                      for quantity in ("pin_arrival", "far_arrival", "far_slew"))

    def report_of(section, bench_log=figures + "points = 11\noutside_points = 4\noutside_unrefused = 0\n"):
        write_model(tmp_path / "models", section)
        write_log(tmp_path / "signoff", bench_log)
        write_log(tmp_path / "signoff", "receiver_worst_over_bound = 0.2\n", bench="receiver_dfrbp_1")
        return "\n".join(drivers_report.cell_report(CELL, [CORNER], tmp_path / "signoff", tmp_path / "models"))

    return report_of


def test_the_fit_table_names_the_binding_design_load_and_the_evaluations(report_of):
    text = report_of(driver_section())
    assert "| binding design load | evaluations (failed) | C_eff rounds |" in text
    assert f"| {CORNER} | rise | 1234.5 | 1500.0 | 0.823 | 12.500 | 0.432 | 0.123 | {BINDING} | 185 (2) | 1 to 3 |" in text
    assert f"| {CORNER} | fall | left out | | | | | | | | |" in text


@pytest.mark.parametrize("path", [("edges", "rise", "fit"), ("edges", "rise", "fit_evaluations"),
                                  ("domain",), ("domain", "lines", "Metal3", "via_stack_ohm"), ("outside_domain",),
                                  ("outside_domain", "measured", "rise", "pin_arrival", "point")])
def test_a_section_written_before_the_domain_and_the_minimax_fit_fails_naming_the_key(report_of, path):
    section = driver_section()
    inner = section
    for key in path[:-1]:
        inner = inner[key]
    del inner[path[-1]]
    with pytest.raises(ReportError, match=rf"{CORNER}/{CELL}\.json: no {'/'.join(path)} in the driver section"):
        report_of(section)


def test_a_section_missing_fit_binding_load_names_the_file_and_the_key(report_of):
    section = driver_section()
    del section["edges"]["rise"]["fit_binding_load"]
    with pytest.raises(ReportError) as error:
        report_of(section)
    assert f"models/{CORNER}/{CELL}.json: no edges/rise/fit_binding_load" in str(error.value)
    assert f"knetra fit-driver --cell {CELL} --corner {CORNER}" in str(error.value)


def test_a_least_squares_fit_fails(report_of):
    section = driver_section()
    section["edges"]["rise"]["fit"] = "least_squares"
    with pytest.raises(ReportError, match="rise edge was fitted by 'least_squares', not minimax"):
        report_of(section)


def test_the_outside_table_gives_the_measured_error_the_refusal_and_the_bench(report_of):
    text = report_of(driver_section())
    assert "Outside the route domain, measured and refused, not judged" in text
    assert f"| {CORNER} | rise | pin arrival | 2.909 | CLK: {OUTSIDE}, 50 ps |" in text
    assert f"| {CORNER} | fall | far slew | 0.750 | CLK: {OUTSIDE}, 600 ps |" in text
    assert (f"- {CORNER}: load '{OUTSIDE}' at {CORNER}: series 1000 ohm over 38.2 ohm; "
            "driver_dfrbp_1: outside_unrefused = 0 of 4 points") in text


def test_a_bench_log_without_outside_unrefused_leaves_the_refusal_alone(report_of):
    log = "".join(f"{form}_{quantity}_rise_worst_over_bound = 0.5\n" for form in ("closed_form", "playback")
                  for quantity in ("pin_arrival", "far_arrival", "far_slew")) + "points = 11\n"
    text = report_of(driver_section(), log)
    assert f"- {CORNER}: load '{OUTSIDE}' at {CORNER}: series 1000 ohm over 38.2 ohm\n" in text + "\n"
    assert "outside_unrefused =" not in text


def test_the_in_domain_tables_stay(report_of):
    text = report_of(driver_section())
    assert f"| {CORNER} | fall | pin arrival | 1.250 | CLK: lumped 2 fF, 50 ps |" in text
    assert f"| {CORNER} | pin arrival | rise | 0.500 | 0.500 | 11 |" in text
    assert f"| {CORNER} | D | 1.5 | 1.6 | 0.200 |" in text


def test_the_domain_gives_its_limits_per_corner(tmp_path):
    write_model(tmp_path, driver_section())
    text = " ".join(drivers_report.domain_report([CELL], [CORNER], tmp_path))
    assert "lumped from 1 fF to the corner's top" in text
    assert "lines of Metal3 (W 0.2 to 0.5 um) and TopMetal1 (W 1.64 to 3.28 um), 50 um to 2000 um long" in text
    assert "receivers up to 20 fF" in text
    assert "each time on the held-out series 1 kohm into 1 pF" in text
    assert (f"| {CORNER} | 1 to 2391.0 | 38.2 | 0.176 to 0.44 ohm/um, 0.00484 to 0.9219 fF/um, via stack 18 ohm | "
            "0.005488 to 0.01098 ohm/um, 0.01955 to 0.3808 fF/um, via stack 38.2 ohm |") in text


def test_cells_with_different_domains_at_a_corner_fail(tmp_path):
    write_model(tmp_path, driver_section())
    other = driver_section()
    other["domain"]["series_ohm_most"] = 40.0
    write_model(tmp_path, other, "sg13g2_dfrbp_2")
    with pytest.raises(ReportError, match="sg13g2_dfrbp_2.json: its route domain differs"):
        drivers_report.domain_report([CELL, "sg13g2_dfrbp_2"], [CORNER], tmp_path)
