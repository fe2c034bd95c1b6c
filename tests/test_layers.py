# Each module of ipora imports only from its own stage or from the stages above it
import ast
import shutil
from pathlib import Path

import pytest

from conftest import ROOT

STAGES = ("top", "run", "cells", "nets", "drivers", "opensta", "studies", "benches", "reports", "cli")
TOP_MODULES = {"kit", "corners", "pending"}
LAST = len(STAGES) - 1


def stage_of(parts: tuple[str, ...]) -> int | None:
    """The stage of a module given by its path inside the package, as (folder, name) or (name,); None if it has none."""
    if not parts or parts[-1] == "__init__":
        return LAST
    if len(parts) == 1:
        if parts[0] in TOP_MODULES:
            return 0
        return LAST if parts[0] == "cli" else None
    return STAGES.index(parts[0]) if parts[0] in STAGES[1:-1] else None


def imported_modules(node: ast.Import | ast.ImportFrom, own: tuple[str, ...], package: Path) -> list[tuple[str, ...]]:
    """The modules of the package that one import statement names, each as its path inside the package."""
    root = package.name
    if isinstance(node, ast.Import):
        names = [alias.name.split(".") for alias in node.names]
        return [tuple(name[1:]) for name in names if name[0] == root]

    if node.level:
        # one dot is the importing module's own folder, each further dot the folder above
        folder = list(own[:-1])
        base = folder[:len(folder) - (node.level - 1)] + (node.module.split(".") if node.module else [])
    elif node.module and node.module.split(".")[0] == root:
        base = node.module.split(".")[1:]
    else:
        return []

    found = []
    for alias in node.names:
        # from PACKAGE.FOLDER import MODULE names a module; from PACKAGE.FOLDER.MODULE import NAME a name in it
        candidate = [*base, alias.name]
        is_module = (package.joinpath(*candidate).with_suffix(".py").is_file()
                     or (package.joinpath(*candidate) / "__init__.py").is_file())
        found.append(tuple(candidate if is_module else base))
    return found


def layer_problems(package: Path) -> list[str]:
    """Every module of the package without a stage, and every import of a module from a stage below the importer's."""
    problems = []
    for path in sorted(package.rglob("*.py")):
        relative = path.relative_to(package.parent).as_posix()
        own = path.relative_to(package).with_suffix("").parts
        stage = stage_of(own)
        if stage is None:
            problems.append(f"{relative}: no stage for this module; the stages are {', '.join(STAGES)}")
            continue

        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target in imported_modules(node, own, package):
                reached = stage_of(target)
                name = ".".join((package.name, *target))
                if reached is None:
                    problems.append(f"{relative}:{node.lineno}: {ast.unparse(node)} names {name}, which has no stage")
                elif reached > stage:
                    problems.append(f"{relative}:{node.lineno}: {ast.unparse(node)} reaches {name} in stage "
                                    f"{STAGES[reached]} from stage {STAGES[stage]}")
    return problems


def package_copy(tmp_path: Path) -> Path:
    copy = tmp_path / "ipora"
    shutil.copytree(ROOT / "ipora", copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def planted(copy: Path, module: str, text: str, statement: str) -> int:
    """Appends text to a module of the copy and returns the line of the statement in it."""
    path = copy / module
    path.write_text(path.read_text().rstrip("\n") + "\n" + text)
    lines = path.read_text().splitlines()
    return next(n for n in range(len(lines), 0, -1) if lines[n - 1].strip() == statement)


def test_every_module_imports_from_its_own_stage_or_above():
    problems = layer_problems(ROOT / "ipora")
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("module, text, statement, reached, stage", [
    ("nets/moments.py", "from ipora.reports import worst_sink\n", "from ipora.reports import worst_sink",
     "ipora.reports.worst_sink in stage reports", "nets"),
    ("run/spice.py", "\n\ndef late():\n    from ipora.cells.table import Table\n",
     "from ipora.cells.table import Table", "ipora.cells.table in stage cells", "run"),
    ("kit.py", "import ipora.studies.tcq\n", "import ipora.studies.tcq", "ipora.studies.tcq in stage studies", "top"),
    ("drivers/driver.py", "from ..opensta import dcalc\n", "from ..opensta import dcalc",
     "ipora.opensta.dcalc in stage opensta", "drivers"),
    ("benches/scoring.py", "from ipora import cli\n", "from ipora import cli", "ipora.cli in stage cli", "benches"),
], ids=["top_level", "in_a_function", "plain_import", "relative", "cli"])
def test_a_planted_upward_import_is_named(tmp_path, module, text, statement, reached, stage):
    copy = package_copy(tmp_path)
    line = planted(copy, module, text, statement)
    assert layer_problems(copy) == [f"ipora/{module}:{line}: {statement} reaches {reached} from stage {stage}"]


def test_imports_from_the_own_stage_and_above_pass(tmp_path):
    copy = package_copy(tmp_path)
    lines = "from ipora.benches import bench_points\nfrom ipora import kit, pending\nfrom ipora.nets.rc import RCTree\n"
    planted(copy, "benches/scoring.py", lines + "from . import recordings\n", "from . import recordings")
    planted(copy, "cli.py", "from ipora.reports import worst_sink\n", "from ipora.reports import worst_sink")
    assert layer_problems(copy) == []


def test_a_module_of_a_folder_without_a_stage_is_named(tmp_path):
    copy = package_copy(tmp_path)
    (copy / "extra").mkdir()
    (copy / "extra" / "__init__.py").write_text("")
    (copy / "extra" / "thing.py").write_text("from ipora import kit\n")
    (copy / "loose.py").write_text("")
    line = planted(copy, "reports/worst_sink.py", "from ipora.extra import thing\n", "from ipora.extra import thing")
    assert layer_problems(copy) == [
        "ipora/extra/thing.py: no stage for this module; the stages are " + ", ".join(STAGES),
        "ipora/loose.py: no stage for this module; the stages are " + ", ".join(STAGES),
        f"ipora/reports/worst_sink.py:{line}: from ipora.extra import thing names ipora.extra.thing, "
        "which has no stage",
    ]
