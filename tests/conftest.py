# Shared kit facts and a bench for the tests that run ngspice
from pathlib import Path

import pytest

from ipora import characterize, kit
from ipora.corners import parse

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit_facts():
    paths = kit.kit_paths()
    return {
        "paths": paths,
        "cdl": kit.read_cdl(paths.cdl),
        "sizes": kit.read_lef_sizes(paths.lef),
        "header": kit.read_liberty_header(paths.typical_lib),
        "settings": characterize.load_settings(ROOT / "config" / "ci.toml"),
    }


@pytest.fixture
def make_bench(kit_facts, tmp_path):
    def build(cell="sg13g2_dfrbpq_1", corner="tt_1p20V_25C", step_scale=1.0, reltol_scale=1.0):
        facts = kit_facts
        view = characterize.cell_view(facts["paths"], facts["cdl"], facts["sizes"], cell)
        return characterize.Bench(view, parse(corner), facts["header"], facts["settings"], facts["paths"],
                                  tmp_path / "runs", step_scale, reltol_scale)

    return build
