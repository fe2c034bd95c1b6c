# Shared kit facts and a bench for the tests that run ngspice, and a patched copy of a module
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ipora import kit
from ipora.cells import characterize
from ipora.corners import parse
from ipora.run import spice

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


def reference_files(paths, bench, folder: Path) -> tuple[Path, Path]:
    """The corner's model header and the cell's plain netlist that a driver bench's reference decks include,
    as signoff hands them to the bench."""
    header = folder / "header.sp"
    header.write_text(f".lib {paths.corner_mos_lib} {bench.corner.section}\n.temp {bench.corner.temp:g}\n"
                      f".param vdd={bench.vdd:g}\n")
    netlist = folder / "netlist.sp"
    netlist.write_text(spice.subckt_text(paths.spice, bench.cell.name))
    return header, netlist


def patched_module(patch: Path, module: str, folder: Path, monkeypatch):
    """ipora/MODULE.py (MODULE with its stage, as nets/ceff) of a copy of ipora with a deliberate-bug patch
    applied, imported under its own name."""
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "ipora", folder / "ipora")
    for dry in (True, False):
        done = subprocess.run(["patch", "-p1", *(["--dry-run"] if dry else []), "-i", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    # under the ipora package, beside the unpatched modules that it imports
    spec = importlib.util.spec_from_file_location(f"ipora.patched_{module.replace('/', '_')}",
                                                  folder / "ipora" / f"{module}.py")
    loaded = importlib.util.module_from_spec(spec)
    # dataclasses look their module up by name
    monkeypatch.setitem(sys.modules, spec.name, loaded)
    spec.loader.exec_module(loaded)
    return loaded
