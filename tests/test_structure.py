import ast

import pytest

from conftest import ROOT

# a module may import from its own layer and the layers before it, never from one after it
LAYERS = [
    ("cirmap.tech", "cirmap.geometry", "cirmap.circuit", "cirmap.sim",
     "cirmap.blocks.dac.segmentation"),
    ("cirmap.shapes",),
    ("cirmap.devices",),
    ("cirmap.primitives", "cirmap.checks", "cirmap.route", "cirmap.place"),
    ("cirmap.blocks", "cirmap.cells"),
    ("cirmap.sizing", "cirmap.models"),
]


def imported(path):
    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.append(node.module)
            names += [f"{node.module}.{alias.name}" for alias in node.names]
    return names


def files(module):
    path = ROOT / module.replace(".", "/")
    return sorted(path.rglob("*.py")) if path.is_dir() else [path.with_suffix(".py")]


def layer_of(name):
    """The layer of the longest module name in LAYERS that holds name, or None."""
    found = [(len(module), level) for level, layer in enumerate(LAYERS) for module in layer
             if name == module or name.startswith(module + ".")]
    return max(found)[1] if found else None


@pytest.mark.parametrize("level", range(len(LAYERS) - 1))
def test_no_module_imports_from_a_layer_after_its_own(level):
    for module in LAYERS[level]:
        for path in files(module):
            if layer_of(".".join(path.relative_to(ROOT).with_suffix("").parts)) != level:
                continue
            wrong = [n for n in imported(path) if (layer_of(n) or 0) > level]
            assert wrong == [], f"{path.relative_to(ROOT)} imports {wrong}"


def test_segmentation_sits_in_the_first_layer():
    assert layer_of("cirmap.blocks.dac.segmentation") == 0
    assert layer_of("cirmap.blocks.dac.segmentation.UNITS") == 0
    assert layer_of("cirmap.blocks.dac.array") == LAYERS.index(("cirmap.blocks", "cirmap.cells"))


def test_imports_inside_functions_are_seen(tmp_path):
    module = tmp_path / "late.py"
    module.write_text("def draw():\n    from cirmap.primitives.wires import draw_box\n")
    assert "cirmap.primitives.wires" in imported(module)
    module.write_text("from cirmap import primitives\n")
    assert "cirmap.primitives" in imported(module)


def test_every_layer_names_files_that_exist():
    for layer in LAYERS:
        for module in layer:
            assert files(module) and all(p.is_file() for p in files(module)), module


def test_one_package_a_block():
    assert (ROOT / "cirmap/blocks/dac/unit.py").is_file()
    assert not (ROOT / "cirmap/blocks/dac.py").exists()
    assert sorted(p.name for p in (ROOT / "benches").iterdir()) == ["dac", "dds"]


def test_segmentation_is_written_once():
    from cirmap.blocks.dac import segmentation
    from cirmap.checks import centroid
    from cirmap.models import transfer
    from cirmap.sizing import pelgrom

    assert transfer.UNITS == segmentation.UNITS == 34
    assert transfer.BINARY_UNITS is segmentation.BINARY_UNITS
    assert centroid.THERMOMETER_UNITS == transfer.THERMOMETER_UNITS == 31
    assert centroid.CELLS_PER_UNIT == pelgrom.THERMOMETER_CELLS == 8
    assert pelgrom.UNITS is segmentation.UNIT_CELLS
    # no other module assigns the counts as bare numbers
    counted = ("UNITS", "THERMOMETER_UNITS", "CELLS_PER_UNIT", "UNIT_CELLS", "BINARY_UNITS",
               "BINARY_CELLS")
    for path in sorted((ROOT / "cirmap").rglob("*.py")) + sorted((ROOT / "benches").rglob("*.py")):
        if path.name == "segmentation.py":
            continue
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Assign) and isinstance(node.value, (ast.Constant, ast.Tuple,
                                                                        ast.BinOp)):
                names = [t.id for t in node.targets if isinstance(t, ast.Name)]
                assert not set(names) & set(counted), f"{path.relative_to(ROOT)} sets {names}"
