import re

import klayout.db as db
import pytest

from sawkit import library, tech


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = {}
    for metal, (_, label, _, _) in tech.METALS.items():
        layer = layout.find_layer(*tech.LAYERS[label])
        if layer is None:
            continue
        for shape in top.shapes(layer).each():
            if shape.is_text():
                names.setdefault(shape.text_string, set()).add(metal)
    return names


def spice_ports(text, name):
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert found, f"no subckt {name}"
    return found.group(1).split()


def lef_pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


@pytest.mark.parametrize("cell", library.cells(), ids=lambda cell: cell.name)
def test_ports_agree_in_every_view(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.gds(path)
    ports = spice_ports(cell.spice(), cell.name)
    assert ports == cell.ports()
    assert lef_pins(cell.lef()) == ports
    assert sorted(labels(path)) == sorted(ports)


@pytest.mark.parametrize("cell", library.cells(), ids=lambda cell: cell.name)
def test_same_object_same_gds(cell, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    cell.gds(first)
    type(cell)(**{name: getattr(cell, name) for name in cell.__dataclass_fields__}).gds(second)
    assert first.read_bytes() == second.read_bytes()


def test_pair_is_common_centroid():
    pair = library.cells()[0]
    gates, _ = pair.nets()
    positions = {}
    for index, gate in enumerate(gates):
        positions.setdefault(gate, []).append(index)
    assert positions["b"] == [0, len(gates) - 1]
    centres = {sum(places) / len(places) for net, places in positions.items() if net != "b"}
    assert len(centres) == 1
