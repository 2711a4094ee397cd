"""GDS XOR tool tests."""

import klayout.db as db

from ebterm.layout import template as tp
from ebterm.layout import xor


def write(path, boxes, label=None):
    layout = tp.new_layout()
    cell = layout.create_cell("eb_probe")
    for name, shape in boxes:
        tp.add_box(cell, name, shape)
    if label:
        tp.add_pin(cell, "Metal2", db.DBox(0, 0, 0.3, 1.0), label)
    layout.write(str(path))
    return str(path)


def test_same_shapes_split_differently_match(tmp_path):
    before = write(tmp_path / "before.gds", [("Metal1", db.DBox(0, 0, 2, 1))], "A")
    after = write(tmp_path / "after.gds", [("Metal1", db.DBox(0, 0, 1, 1)), ("Metal1", db.DBox(1, 0, 2, 1))], "A")
    differences, labels = xor.compare(before, after)
    print("differences", differences, "labels", labels)
    assert differences == {} and labels == []
    assert xor.main([before, after]) == 0


def test_moved_shape_and_renamed_label_are_reported(tmp_path):
    before = write(tmp_path / "before.gds", [("Metal1", db.DBox(0, 0, 2, 1)), ("Via1", db.DBox(0, 0, 0.19, 0.19))], "A")
    after = write(tmp_path / "after.gds", [("Metal1", db.DBox(0.005, 0, 2.005, 1)), ("Via1", db.DBox(0, 0, 0.19, 0.19))], "B")
    differences, labels = xor.compare(before, after)
    print("differences", differences, "labels", labels)
    assert list(differences) == [(8, 0)]
    count, area = differences[(8, 0)]
    assert count == 2 and abs(area - 0.01) < 1e-9
    assert sorted(label[2] for label in labels) == ["A", "B"]
    assert xor.main([before, after]) == 1
