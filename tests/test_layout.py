import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "knetra"
# the command line runs the benches' own subcommands (knetra bench-driver, bench-csm, bench-receiver)
BENCH_IMPORTERS = {"cli.py"}
# modules under characterise/ that may import knetra.drivers: none, the run count of the current-source
# tables is printed by the command line (knetra runcount)
DRIVER_IMPORTERS: set[str] = set()


class LayoutError(Exception):
    pass


def module_of(relative: str) -> str:
    parts = list(Path(relative).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(["knetra", *parts])


def imported(relative: str, source: str) -> set[str]:
    """Every module that the source of knetra/<relative> imports, at top level or inside a function, as an
    absolute name; `from A import b` gives both A and A.b. A source that does not parse is an error."""
    try:
        tree = ast.parse(source, relative)
    except (SyntaxError, ValueError) as error:  # ValueError: a null byte, before Python 3.12
        raise LayoutError(f"knetra/{relative}: does not parse ({error})") from None
    package = module_of(relative).split(".")
    if not relative.endswith("__init__.py"):
        package.pop()
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(package):
                    raise LayoutError(f"knetra/{relative}, line {node.lineno}: a relative import above the package")
                base = ".".join(package[:len(package) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module
            names.add(base)
            names.update(f"{base}.{alias.name}" for alias in node.names)
        elif (isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant)
              and isinstance(node.args[0].value, str) and ast.unparse(node.func) in ("importlib.import_module", "__import__")):
            names.add(node.args[0].value)
    return names


def within(name: str, package: str) -> bool:
    return name == package or name.startswith(package + ".")


def misplaced_imports(relative: str, source: str) -> list[str]:
    """The imports of knetra/<relative> that break the layout: knetra.bench from outside knetra/bench/, and
    knetra.drivers from knetra/characterise/."""
    names = sorted(imported(relative, source))
    found = []
    if not relative.startswith("bench/") and relative not in BENCH_IMPORTERS:
        found += [f"knetra/{relative} imports {name}" for name in names if within(name, "knetra.bench")]
    if relative.startswith("characterise/") and relative not in DRIVER_IMPORTERS:
        found += [f"knetra/{relative} imports {name}" for name in names if within(name, "knetra.drivers")]
    return found


def package_sources() -> dict[str, str]:
    sources = {path.relative_to(PACKAGE).as_posix(): path.read_text() for path in sorted(PACKAGE.rglob("*.py"))}
    # an empty or misplaced walk would pass every check
    assert {"cli.py", "bench/driver_csm.py", "drivers/csm.py", "drivers/pair.py", "characterise/run.py"} <= set(sources)
    return sources


def test_no_module_outside_the_benches_imports_one():
    found = [line for relative, source in package_sources().items() if not relative.startswith("characterise/")
             for line in misplaced_imports(relative, source)]
    assert not found, found


def test_the_characterisation_imports_neither_a_bench_nor_the_driver_models():
    found = [line for relative, source in package_sources().items() if relative.startswith("characterise/")
             for line in misplaced_imports(relative, source)]
    assert not found, found


def test_the_exemptions_name_modules_that_exist():
    sources = package_sources()
    assert all(relative in sources for relative in BENCH_IMPORTERS | DRIVER_IMPORTERS)


@pytest.mark.parametrize("relative, source", [
    ("drivers/csm.py", "def pair_check():\n    from ..bench import driver_csm\n"),
    ("drivers/csm.py", "from ..bench.environment import BenchSetting\n"),
    ("drivers/csm.py", "from .. import bench\n"),
    ("drivers/pair.py", "import knetra.bench.driver_csm\n"),
    ("drivers/pair.py", "from knetra import bench\n"),
    ("line/network.py", "class A:\n    def f(self):\n        from knetra.bench.driver_csm import pair_solve\n"),
    ("kit/__init__.py", "from ..bench import heldout\n"),
    ("characterise/run.py", "import importlib\nCSM = importlib.import_module('knetra.bench.driver_csm')\n"),
    ("characterise/run.py", "def run_counts(cell):\n    from ..drivers import csm\n"),
    ("characterise/run.py", "from ..drivers.csm import plan\n"),
    ("characterise/cell.py", "import knetra.drivers.pair as pair\n"),
    ("characterise/cell.py", "from knetra import drivers\n"),
])
def test_an_import_that_breaks_the_layout_is_found(relative, source):
    assert misplaced_imports(relative, source)


@pytest.mark.parametrize("relative, source", [
    ("drivers/csm.py", "from ..characterise.bench import CellBench, extracted_netlist\n"),
    ("characterise/flop.py", "from .bench import CellBench\n"),
    ("drivers/pair.py", "from . import driver, driver_fit\n"),
    ("bench/driver_csm.py", "from ..drivers import csm\nfrom . import heldout\n"),
])
def test_an_import_within_the_layout_passes(relative, source):
    assert misplaced_imports(relative, source) == []


@pytest.mark.parametrize("source", ["def pair_check(:\n    from ..bench import driver_csm\n", "from . import\n", "\x00"])
def test_a_module_that_does_not_parse_fails(source):
    with pytest.raises(LayoutError, match="does not parse"):
        misplaced_imports("drivers/csm.py", source)


def test_a_relative_import_above_the_package_fails():
    with pytest.raises(LayoutError, match="above the package"):
        misplaced_imports("drivers/csm.py", "from .... import bench\n")
