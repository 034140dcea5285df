# ============================================================================
# test_layering.py        blocks and parts never import the analysis
# ============================================================================
import ast
from pathlib import Path

import pytest

SOURCE = Path(__file__).parents[1] / "src" / "matchcells"
LOWER  = ("blocks", "primitives", "views", "sizing")


def analysis_imports(path):
    """Lines of path that import matchcells.analysis."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names = [node.module or ""] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        if any(name == "matchcells.analysis" or name.startswith("matchcells.analysis.") for name in names):
            found.append(node.lineno)
    return found


def lower_modules():
    return sorted(path for folder in LOWER for path in (SOURCE / folder).glob("*.py"))


def test_lower_packages_hold_modules():
    assert {path.parent.name for path in lower_modules()} == set(LOWER)


@pytest.mark.parametrize("path", lower_modules(), ids=lambda path: f"{path.parent.name}/{path.name}")
def test_no_analysis_import(path):
    assert analysis_imports(path) == []


@pytest.mark.parametrize("text, lines", [
    ("import matchcells.analysis.ztransfer\n", [1]),
    ("x = 1\nfrom matchcells.analysis import ztransfer\n", [2]),
    ("from matchcells import analysis\n", [1]),
    ("from matchcells.analysisx import y\nimport matchcells.blocks\n", []),
], ids=["import", "from_package", "from_parent", "look_alike"])
def test_import_finder(tmp_path, text, lines):
    path = tmp_path / "module.py"
    path.write_text(text)
    assert analysis_imports(path) == lines


def test_import_finder_rejects_garbled(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("from matchcells.analysis import (\n")
    with pytest.raises(SyntaxError):
        analysis_imports(path)
