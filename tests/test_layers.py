# ------------------------------------------------------------------------------
# test_layers.py    benches and model never import each other
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADERS = {"import_module", "__import__", "spec_from_file_location", "run_path", "SourceFileLoader"}


def names_other(value, other):
    return value == other or value.startswith((f"{other}.", f"{other}/"))


def imports_of(path, other):
    """Line numbers of path that import from the folder other, at any depth of the file."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            modules = [node.module or ""] if node.level == 0 else []
        elif isinstance(node, ast.Call):
            function = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if function not in LOADERS:
                continue

            # a module loaded by name or by path, such as ROOT / "benches" / "loop.py"
            modules = [item.value for argument in node.args + [keyword.value for keyword in node.keywords]
                       for item in ast.walk(argument) if isinstance(item, ast.Constant) and isinstance(item.value, str)]
        else:
            continue
        found += [node.lineno for module in modules if names_other(module, other)]
    return found


def sources(folder):
    files = sorted((ROOT / folder).rglob("*.py"))
    if not files:
        pytest.fail(f"{folder}/ holds no Python file")
    return files


@pytest.mark.parametrize("folder, other", [("benches", "model"), ("model", "benches")])
def test_folders_do_not_import_each_other(folder, other):
    found = [f"{path.relative_to(ROOT)}:{line}" for path in sources(folder) for line in imports_of(path, other)]
    assert not found, f"{folder}/ imports {other}/ at " + ", ".join(found)


@pytest.mark.parametrize("text", [
    "from model import blocks\n",
    "import model.blocks\n",
    "def run():\n    from model import behavioural, blocks\n",
    "import importlib\nimportlib.import_module('model.noise')\n",
    "spec = importlib.util.spec_from_file_location('loop', ROOT / 'model' / 'noise.py')\n",
])
def test_every_kind_of_import_is_seen(tmp_path, text):
    path = tmp_path / "case.py"
    path.write_text(text)
    assert imports_of(path, "model")


@pytest.mark.parametrize("text", [
    "from . import blocks\n",
    "import models_extra\n",
    "from daystar import loop_decks\n",
    "print('model')\n",
])
def test_other_imports_are_not_taken(tmp_path, text):
    path = tmp_path / "case.py"
    path.write_text(text)
    assert not imports_of(path, "model")
