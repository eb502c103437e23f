"""Package structure"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ROOT / "garst" / "primitives"
FORBIDDEN = "garst.netlist"

# primitives that still read their devices from a netlist writer
STILL_IMPORTING = {}


def imported_modules(source, module):
    """Every module that a source imports, at any depth, with relative imports resolved against its own module."""
    try:
        tree = ast.parse(source)
    except SyntaxError as error:
        raise ValueError(f"{module}: not valid Python ({error.msg}, line {error.lineno})") from None
    package = module.rsplit(".", 1)[0]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise ValueError(f"{module}: relative import beyond the top package, line {node.lineno}")
                base = ".".join(parts[:len(parts) - node.level + 1])
                stem = f"{base}.{node.module}" if node.module else base
            else:
                stem = node.module
            found.append(stem)
            found += [f"{stem}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            function = node.func
            name = function.id if isinstance(function, ast.Name) else getattr(function, "attr", None)
            if name in ("__import__", "import_module") and isinstance(node.args[0].value, str):
                found.append(node.args[0].value)
    return found


def netlist_imports(source, module):
    """The imports of a source that reach into garst.netlist."""
    return [name for name in imported_modules(source, module)
            if name == FORBIDDEN or name.startswith(FORBIDDEN + ".")]


def primitive_sources(folder=PRIMITIVES):
    sources = sorted(Path(folder).glob("*.py"))
    if not any(path.name != "__init__.py" for path in sources):
        raise FileNotFoundError(f"no primitive modules found in {folder}")
    return sources


def marked(path):
    reason = STILL_IMPORTING.get(path.name)
    return pytest.param(path, id=path.name, marks=[pytest.mark.xfail(reason=reason, strict=True)] if reason else [])


@pytest.mark.parametrize("path", [marked(path) for path in primitive_sources()])
def test_primitive_does_not_import_netlist(path):
    found = netlist_imports(path.read_text(), f"garst.primitives.{path.stem}")
    print(f"{path.name}: {', '.join(found) or 'no'} netlist imports")
    assert not found, f"garst/primitives/{path.name} imports {', '.join(sorted(set(found)))}"


# the check on its own cases

@pytest.mark.parametrize("source", [
    "from garst.netlist import SizingError\n",
    "import garst.netlist.spice\n",
    "import garst.netlist as writers\n",
    "from garst import netlist\n",
    "from ..netlist.spice import fet_subckt\n",
    "from .. import netlist\n",
    "def writer():\n    from garst.netlist.pair import pair_subckt\n    return pair_subckt\n",
    "class Cell:\n    def text(self):\n        import garst.netlist\n",
    "import importlib\nwriters = importlib.import_module('garst.netlist.guard')\n",
    "writers = __import__('garst.netlist')\n",
])
def test_netlist_import_seen(source):
    found = netlist_imports(source, "garst.primitives.dut")
    print(f"{source.strip()!r}: {found}")
    assert found


@pytest.mark.parametrize("source", [
    "from garst.netlists import spice\n",
    "import garst.netlist_notes\n",
    "from garst.primitives import netlist\n",
    "from . import netlist\n",
    "# from garst.netlist import fet_subckt\n",
    "TEXT = 'from garst.netlist import subckt'\n",
    "from garst import tech\n",
])
def test_other_import_passes(source):
    found = netlist_imports(source, "garst.primitives.dut")
    print(f"{source.strip()!r}: {found}")
    assert not found


def test_garbled_source_refused():
    with pytest.raises(ValueError, match=r"garst.primitives.dut: not valid Python .*line 1"):
        netlist_imports("from garst.netlist import (\n", "garst.primitives.dut")


def test_relative_import_beyond_top_refused():
    assert netlist_imports("from .. import netlist\n", "garst.primitives.dut") == ["garst.netlist"]
    with pytest.raises(ValueError, match="relative import beyond the top package, line 1"):
        netlist_imports("from ... import netlist\n", "garst.primitives.dut")


@pytest.mark.parametrize("files", [[], ["__init__.py"]])
def test_folder_without_primitives_refused(tmp_path, files):
    for name in files:
        (tmp_path / name).write_text('"""Layout primitives"""\n')
    with pytest.raises(FileNotFoundError, match="no primitive modules found"):
        primitive_sources(tmp_path)
    (tmp_path / "fet.py").write_text('"""Multi-finger transistor"""\n')
    assert [path.name for path in primitive_sources(tmp_path)] == sorted(files + ["fet.py"])
    print(f"{files} refused, fet.py found")
