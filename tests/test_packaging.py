import ast
import importlib.metadata
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("arnbg", "tools", "layout", "benches")

# The PCell library comes with the kit under PDK_ROOT, never from pip
KIT_MODULES = {"sg13g2_pycell_lib"}


def imported_modules():
    """Top-level names of every module that the project's Python imports, with the importing file."""
    found = {}
    for folder in FOLDERS:
        for path in sorted((ROOT / folder).glob("*.py")):
            for node in ast.walk(ast.parse(path.read_text(), str(path))):
                if isinstance(node, ast.Import):
                    names = [alias.name for alias in node.names]
                elif isinstance(node, ast.ImportFrom) and node.level == 0:
                    names = [node.module]
                else:
                    continue
                for name in names:
                    found.setdefault(name.partition(".")[0], path.relative_to(ROOT))
    return found


def declared():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        project = tomllib.load(handle)["project"]
    requirements = list(project["dependencies"])
    for extra in project.get("optional-dependencies", {}).values():
        requirements += extra
    return {normal(re.match(r"[A-Za-z0-9._-]+", requirement)[0]) for requirement in requirements}


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def test_every_imported_package_is_declared():
    local = {"arnbg"} | {path.stem for folder in FOLDERS for path in (ROOT / folder).glob("*.py")}
    distributions = importlib.metadata.packages_distributions()
    wanted = declared()

    missing = []
    for module, where in imported_modules().items():
        if module in sys.stdlib_module_names or module in local or module in KIT_MODULES:
            continue
        owners = {normal(owner) for owner in distributions.get(module, [])}
        if not owners:
            missing.append(f"{module} ({where}) comes from no installed package")
        elif not owners & wanted:
            missing.append(f"{module} ({where}) comes from {', '.join(sorted(owners))}, not in pyproject.toml")
    assert not missing, "; ".join(missing)


def test_pillow_is_among_the_imports_checked():
    assert "PIL" in imported_modules()
    assert "pillow" in declared()
