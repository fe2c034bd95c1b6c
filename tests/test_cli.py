# The driver check against the kit's CDL
import pytest

from ipora import cli, kit, pending

CDL = {name: [("Q", "O")] for name in kit.DRIVERS}


def rows(*keys):
    return [pending.Row(key, "reason", n) for n, key in enumerate(keys, 1)]


def test_all_drivers_present():
    assert cli.drivers_in_kit(CDL, rows(), ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"]) == ["sg13g2_dfrbp_2",
                                                                                    "sg13g2_dfrbpq_1"]


def test_missing_driver_is_dropped_and_printed(capsys):
    cdl = {k: v for k, v in CDL.items() if k != "sg13g2_dfrbp_2"}
    present = cli.drivers_in_kit(cdl, rows("plan:cell:sg13g2_dfrbp_2"), ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"])
    assert present == ["sg13g2_dfrbpq_1"]
    assert "sg13g2_dfrbp_2 is not in the kit's CDL and is dropped" in capsys.readouterr().out


def test_missing_driver_outside_the_sample_must_be_listed():
    cdl = {k: v for k, v in CDL.items() if k != "sg13g2_slgcp_1"}
    with pytest.raises(pending.PendingError, match="plan:cell:sg13g2_slgcp_1"):
        cli.drivers_in_kit(cdl, rows("plan:cell:sg13g2_dlhq_1"), ["sg13g2_dfrbpq_1"])


def test_unknown_cell_in_the_sample_fails():
    with pytest.raises(kit.KitError, match="nokit_dff"):
        cli.drivers_in_kit(CDL, rows(), ["nokit_dff"])
