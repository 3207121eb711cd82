import json

import pytest

from knetra.drivers import models
from knetra.drivers.models import ModelError


def test_a_section_written_leaves_the_other(tmp_path):
    models.write_section("typ_1p20V_25C", "sg13g2_dfrbp_1", "receiver", {"c": 1.0}, "gen r", tmp_path)
    models.write_section("typ_1p20V_25C", "sg13g2_dfrbp_1", "driver", {"r": 2.0}, "gen d", tmp_path)
    data = models.read("typ_1p20V_25C", "sg13g2_dfrbp_1", tmp_path)
    assert data["receiver"] == {"c": 1.0, "generator": "gen r"} and data["driver"] == {"r": 2.0, "generator": "gen d"}


def test_a_file_of_another_cell_or_garbled_or_missing_fails(tmp_path):
    path = models.path_of("typ_1p20V_25C", "sg13g2_dfrbp_1", tmp_path)
    with pytest.raises(ModelError, match="no model file"):
        models.read("typ_1p20V_25C", "sg13g2_dfrbp_1", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": "nokit_cell", "corner": "typ_1p20V_25C"}))
    with pytest.raises(ModelError, match="nokit_cell"):
        models.read("typ_1p20V_25C", "sg13g2_dfrbp_1", tmp_path)
    path.write_text('{"cell": ')
    with pytest.raises(ModelError, match="not JSON"):
        models.read("typ_1p20V_25C", "sg13g2_dfrbp_1", tmp_path)
    path.write_text(json.dumps({"cell": "sg13g2_dfrbp_1", "corner": "typ_1p20V_25C"}))
    with pytest.raises(ModelError, match="no driver section"):
        models.section("typ_1p20V_25C", "sg13g2_dfrbp_1", "driver", tmp_path)


COMMITTED = {"driver": {"r_ohm": 1000.0, "t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 10.0}}


@pytest.mark.parametrize(("built", "found"), [
    ({"driver": {"r_ohm": 1009.9, "t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 99.0}}, []),  # within 1%; time ignored
    ({"driver": {"r_ohm": 1010.1, "t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 10.0}}, ["/driver/r_ohm"]),  # just past 1%
    ({"driver": {"r_ohm": 990.1, "t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 10.0}}, []),
    ({"driver": {"r_ohm": 989.9, "t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 10.0}}, ["/driver/r_ohm"]),
    ({"driver": {"r_ohm": 1000.0, "t0_s": [1e-10], "name": "a", "cpu_s": 10.0}}, ["/driver/t0_s"]),
    ({"driver": {"r_ohm": 1000.0, "t0_s": [1e-10, -2e-11], "name": "b", "cpu_s": 10.0}}, ["/driver/name"]),
    ({"driver": {"t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 10.0}}, ["/driver/r_ohm"]),
    ({"driver": {"r_ohm": float("nan"), "t0_s": [1e-10, -2e-11], "name": "a", "cpu_s": 10.0}}, ["/driver/r_ohm"])])
def test_differences_of_a_fresh_fit(built, found):
    assert [line.split(":")[0] for line in models.differences(COMMITTED, built)] == found


def test_a_comparison_of_named_sections_leaves_the_others_and_misses_none(tmp_path):
    committed, built = tmp_path / "a.json", tmp_path / "b.json"
    base = {"cell": "sg13g2_dfrbp_1", "corner": "typ_1p20V_25C", "driver": {"r": 1.0}, "current_source": {"c_out_f": 2.5e-15}}
    committed.write_text(json.dumps(base))
    built.write_text(json.dumps({"cell": "sg13g2_dfrbp_1", "corner": "typ_1p20V_25C", "driver": {"r": 1.0}}))
    assert models.compare_files(committed, built, sections=["driver"]) == []
    assert models.compare_files(committed, built, sections=["current_source"]) == ["/current_source: only in the committed file"]
    assert models.compare_files(committed, built, sections=["receiver"]) == ["/receiver: in neither file"]
    assert models.compare_files(committed, built) == ["/current_source: only in the committed file"]
