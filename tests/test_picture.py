"""Cell picture tests."""

import os
import shutil
import subprocess

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "ebterm", "layout", "picture.py")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
WIDTH = 1200
METAL1 = (8, 0)
METAL1_COLOUR = 0xFF39BFFF


def klayout():
    found = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert found, "klayout is not on PATH, so no picture can be rendered"
    return found


def make_gds(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("eb_picture")
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 10.0, 5.0))
    path = os.path.join(folder, "eb_picture.gds")
    layout.write(path)
    return path


def render(gds, out, environment=None):
    command = [klayout(), "-zz", "-r", SCRIPT, "-rd", f"gds={gds}", "-rd", f"out={out}"]
    print(" ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=environment)


def test_box_renders_in_kit_colours(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit"
    out = tmp_path / "eb_picture.png"
    done = render(make_gds(str(tmp_path)), str(out))
    print(done.stdout)
    assert done.returncode == 0, done.stderr

    # check the file
    assert out.is_file()
    assert out.read_bytes()[:8] == PNG_MAGIC

    # check the size, with the margin taken on the longer side
    image = lay.PixelBuffer.read_png(str(out))
    print(f"{image.width()} x {image.height()} px")
    assert image.width() == WIDTH
    assert image.height() == round(WIDTH * (5.0 + 0.6) / (10.0 + 0.6))

    # look for more than the background, and for the kit's Metal1 colour
    colours = {image.pixel(x, y) for y in range(0, image.height(), 3) for x in range(0, image.width(), 3)}
    print(f"{len(colours)} colours")
    assert len(colours) > 1
    assert METAL1_COLOUR in colours


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "none.png"
    done = render(str(tmp_path / "none.gds"), str(out))
    print(done.stderr)
    assert done.returncode != 0
    assert "no such GDS file" in done.stderr
    assert not out.exists()


def test_missing_kit_fails(tmp_path):
    out = tmp_path / "eb_picture.png"
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = render(make_gds(str(tmp_path)), str(out), environment)
    print(done.stderr)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr
    assert not out.exists()
