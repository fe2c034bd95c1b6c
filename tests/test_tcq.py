# Clock-to-Q against temperature: the table, the plot, the corner names and the library header
import pytest

from conftest import ROOT
from ipora.corners import CornerError, parse
from ipora.studies import tcq

OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"


def points(skip=None):
    found = []
    for vdd in tcq.SUPPLIES_V:
        for temp in tcq.TEMPERATURES_C:
            if (vdd, temp) == skip:
                continue
            found.append(tcq.Point("sg13g2_dfrbpq_1", "Q", "rise", "CLK", vdd, temp, 200 + 100 * (1.2 - vdd) + temp / 10))
    return found


@pytest.mark.parametrize("name, vdd, temp", [("tt_0p90V_m40C", 0.9, -40.0), ("ss_1p08V_125C", 1.08, 125.0),
                                             ("tt_1p20V_0C", 1.2, 0.0)])
def test_corner_names(name, vdd, temp):
    corner = parse(name)
    assert (corner.vdd, corner.temp, corner.name) == (vdd, temp, name)


@pytest.mark.parametrize("name", ["tt_0.90V_m40C", "tt_0p90V_-40C", "xx_1p20V_25C", "tt_0p9V_25C"])
def test_garbled_corner_names_fail(name):
    with pytest.raises(CornerError):
        parse(name)


def test_the_table_holds_every_supply_and_temperature():
    found = tcq.complete(points())
    text = tcq.text(found, [], "a named run")
    assert "a named run" in text
    # 230 ps at 0.90 V and 0 C, 0.1 ps more per degree
    assert "| sg13g2_dfrbpq_1 | Q | rise | 0.90 | 226.0 | 230.0 | 232.5 | 238.5 | 242.5 | 1.073 |" in text


def test_a_missing_run_fails():
    with pytest.raises(tcq.TcqError, match="no run at 1.08 V and 85 C"):
        tcq.complete(points(skip=(1.08, 85.0)))


def test_a_point_given_twice_fails():
    with pytest.raises(tcq.TcqError, match="twice"):
        tcq.complete(points() + points()[:1])


def test_the_plot_holds_one_curve_per_supply(tmp_path, monkeypatch):
    from matplotlib.figure import Figure

    curves = []
    save = Figure.savefig

    def counted(figure, *args, **options):
        curves.append([len(axes.get_lines()) for axes in figure.axes])
        return save(figure, *args, **options)

    monkeypatch.setattr(Figure, "savefig", counted)
    paths = tcq.plots(tcq.complete(points()), tmp_path)
    assert [path.name for path in paths] == ["tcq_sg13g2_dfrbpq_1.png"] and paths[0].stat().st_size > 0
    assert curves == [[3]]


def test_the_table_check_reads_our_table_at_the_point():
    run = tcq.Point("sg13g2_dfrbpq_1", "Q", "rise", "CLK", 1.2, 25.0, 250.0)
    (row,) = tcq.table_checks([run], {"tt_1p20V_25C": OURS})
    from ipora.cells import liberty

    tables = liberty.cell_tables(OURS, "sg13g2_dfrbpq_1")
    expected = tables[("Q", "CLK", "rising_edge", "cell_rise")].lookup(0.0966, 0.0234) * 1e3
    assert row["table_ps"] == pytest.approx(expected)
    assert row["ratio"] == pytest.approx(abs(expected - 250.0) / 12.5)


def test_a_point_without_a_library_is_not_checked():
    run = tcq.Point("sg13g2_dfrbpq_1", "Q", "rise", "CLK", 1.2, 85.0, 250.0)
    assert tcq.table_checks([run], {"tt_1p20V_25C": OURS}) == []
