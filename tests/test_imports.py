# ============================================================================
# test_imports.py         imports run one way through the package
# ============================================================================
import ast
import shutil
import subprocess
from pathlib import Path

import pytest

SOURCE = Path(__file__).parents[1] / "src" / "matchcells"
CASES  = Path(__file__).parent / "cases"

# lower layers first; a module may import its own layer and those before it
LAYERS = (
    ("tech", "spicerun"),
    ("views",),
    ("cell",),
    ("primitives",),
    ("sizing",),
    ("blocks",),
    ("catalog", "build"),
    ("checks",),
    ("characterise",),
)


def layer_of(module):
    """Rank of a dotted matchcells module, or None for the package root itself."""
    parts = module.split(".")
    if parts[0] != "matchcells":
        raise ValueError(f"{module} is not in matchcells")
    if len(parts) == 1:
        return None
    for rank, names in enumerate(LAYERS):
        if parts[1] in names:
            return rank
    raise ValueError(f"{module} belongs to no layer")


def module_name(path, root):
    parts = list(Path(path).relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(node):
    """Dotted matchcells modules that one import statement reaches."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if node.level:
        raise ValueError(f"line {node.lineno}: relative import")
    module = node.module or ""
    if module == "matchcells":
        return [f"matchcells.{alias.name}" for alias in node.names]
    return [module]


def upward_imports(root):
    """(module, line, imported module) of every import of a later layer, over the tree at root."""
    found = []
    paths = sorted(Path(root).rglob("*.py"))
    if not paths:
        raise ValueError(f"{root}: no module")
    for path in paths:
        name = module_name(path, Path(root))
        rank = layer_of(name)
        tree = ast.parse(path.read_text(), filename=str(path))
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target in imported(node):
                if target.split(".")[0] != "matchcells":
                    continue
                target_rank = layer_of(target)
                if rank is not None and target_rank is not None and target_rank > rank:
                    found.append((name, node.lineno, target))
    return found


def test_every_module_has_a_layer():
    for path in SOURCE.rglob("*.py"):
        layer_of(module_name(path, SOURCE))


def test_package_imports_run_down():
    assert upward_imports(SOURCE) == []


def test_planted_upward_import_fails(tmp_path):
    copy = tmp_path / "src" / "matchcells"
    shutil.copytree(SOURCE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(CASES / "upward_import.patch")], cwd=tmp_path, check=True)

    assert upward_imports(copy) == [("matchcells.primitives.cap_array", 5, "matchcells.characterise")]


# ============================================================================
# Import finder on small cases
# ============================================================================
def tree_of(tmp_path, files):
    root = tmp_path / "matchcells"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


@pytest.mark.parametrize("text, found", [
    ("import matchcells.checks.matching\n", [("matchcells.blocks.x", 1, "matchcells.checks.matching")]),
    ("x = 1\nfrom matchcells.characterise import thd\n", [("matchcells.blocks.x", 2, "matchcells.characterise")]),
    ("from matchcells import catalog\n", [("matchcells.blocks.x", 1, "matchcells.catalog")]),
    ("from matchcells import tech\nfrom matchcells.primitives import cc_pair\n", []),
    ("import numpy\nfrom matchcells.blocks import ota\n", []),
], ids=["import", "from_package", "from_root", "down", "same_layer"])
def test_finder(tmp_path, text, found):
    root = tree_of(tmp_path, {"blocks/x.py": text})
    assert upward_imports(root) == found


def test_finder_rejects_unknown_layer(tmp_path):
    root = tree_of(tmp_path, {"blocks/x.py": "from matchcells.analysis import ztransfer\n"})
    with pytest.raises(ValueError, match="matchcells.analysis belongs to no layer"):
        upward_imports(root)


def test_finder_rejects_relative_import(tmp_path):
    root = tree_of(tmp_path, {"blocks/x.py": "from . import ota\n"})
    with pytest.raises(ValueError, match="relative import"):
        upward_imports(root)


def test_finder_rejects_garbled(tmp_path):
    root = tree_of(tmp_path, {"blocks/x.py": "from matchcells.tech import (\n"})
    with pytest.raises(SyntaxError):
        upward_imports(root)


def test_finder_rejects_empty_tree(tmp_path):
    with pytest.raises(ValueError, match="no module"):
        upward_imports(tmp_path)
