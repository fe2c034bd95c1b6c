"""Corner names."""

import pytest

from ipora.corners import Corner, CornerError, KIT_CORNERS, parse


def test_typical_corner():
    corner = parse("tt_1p20V_25C")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.2, 25.0)
    assert corner.section == "mos_tt"


def test_cold_corner():
    corner = parse("ss_0p90V_m40C")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.9, -40.0)
    assert corner.section == "mos_ss"


@pytest.mark.parametrize("name", ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C", "ss_0p90V_m40C", "tt_1p20V_0C"])
def test_round_trip(name):
    assert parse(name).name == name


def test_name_from_fields():
    assert Corner("ff", 1.32, -40.0).name == "ff_1p32V_m40C"
    assert [c.name for c in KIT_CORNERS] == ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"]


@pytest.mark.parametrize("name", [
    "", "tt", "tt_1.20V_25C", "tt_1p20_25C", "TT_1p20V_25C", "tt_1p20V_-40C",
    "nokit_1p20V_25C", "tt_1p2V_25C", "tt_1p20V_025C", "tt_01p20V_25C", "tt_2p50V_25C",
])
def test_bad_name_raises(name):
    with pytest.raises(CornerError):
        parse(name)


def test_unknown_process_raises():
    with pytest.raises(CornerError, match="nokit"):
        Corner("nokit", 1.2, 25.0)
