import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from oshen_tile.checks import guard_ring
from oshen_tile.primitives import rings
from oshen_tile.tech import kit

FINGER_PITCH = 600
RING_INNER = (-1000, -1800, 3400, 2000)
RING_WIDTH = 300
GOOD_FINGERS = ("VSS", "INP", "INN", "VSS")


def layer(layout, name, purpose="drawing"):
    return layout.layer(*kit.layer(name, purpose))


def box(cell, layout, name, x0, y0, x1, y1, purpose="drawing"):
    cell.shapes(layer(layout, name, purpose)).insert(db.Box(x0, y0, x1, y1))


def label(cell, layout, metal, net, x, y):
    box(cell, layout, metal, x - 100, y - 100, x + 100, y + 100, "pin")
    cell.shapes(layer(layout, metal, "text")).insert(db.Text(net, db.Trans(x, y)))


def ring_frame(ring, open_at=None, gap=5):
    x0, y0, x1, y1 = ring.outer
    ix0, iy0, ix1, iy1 = ring.inner
    frame = [(x0, y0, x1, iy0), (x0, iy1, x1, y1), (x0, iy0, ix0, iy1)]
    if open_at == "gap":
        middle = (iy0 + iy1) // 2 // 5 * 5
        return frame + [(ix1, iy0, x1, middle), (ix1, middle + gap, x1, iy1)]
    if open_at == "corner":
        return frame + [(ix1, iy0, x1, iy1 - 5)]
    return frame + [(ix1, iy0, x1, iy1)]


def draw_ring(top, layout, net, shift, open_at, gap, bare_side):
    x0, y0, x1, y1 = RING_INNER
    ring = rings.Ring("substrate", net, (x0 + shift, y0, x1 + shift, y1), RING_WIDTH)
    frame = ring_frame(ring, open_at, gap)
    margin = rings.IMPLANT_MARGIN
    for piece in frame:
        box(top, layout, "Activ", *piece)
    for piece in ring_frame(ring):
        bx0, by0, bx1, by1 = piece
        box(top, layout, "pSD", bx0 - margin, by0 - margin, bx1 + margin, by1 + margin)

    ox0, oy0, ox1, oy1 = ring.outer
    half = RING_WIDTH // 2
    for x, y in rings.contacts(ring):
        if bare_side == "left" and x == ox0 + half and oy0 + half < y < oy1 - half:
            continue
        box(top, layout, "Cont", x - 80, y - 80, x + 80, y + 80)
    metal = rings.METAL_HALF
    for line in [(ox0 + half, oy0 + half, ox1 - half, oy0 + half), (ox0 + half, oy1 - half, ox1 - half, oy1 - half),
                 (ox0 + half, oy0 + half, ox0 + half, oy1 - half), (ox1 - half, oy0 + half, ox1 - half, oy1 - half)]:
        lx0, ly0, lx1, ly1 = line
        box(top, layout, "Metal1", lx0 - metal, ly0 - metal, lx1 + metal, ly1 + metal)
    label(top, layout, "Metal1", net, ox0 + half, oy0 + half)


def build(path, fingers=GOOD_FINGERS, ring_net="VSS", ring_shift=0, open_at=None, gap=5, bare_side=None,
          skip_label=None, rotate=False):
    """An nMOS island of finger subcells inside a p+ ring, written to path.

    Each entry of fingers names the net of one gate, and None leaves that finger out.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sense_amp")
    finger = layout.create_cell("nmos_finger")
    box(finger, layout, "Activ", 0, 0, FINGER_PITCH, 1000)
    box(finger, layout, "nSD", -50, -50, FINGER_PITCH + 50, 1050)
    box(finger, layout, "GatPoly", 235, -350, 365, 1300)

    # FINGERS AND GATE CONTACTS
    for index, net in enumerate(fingers):
        if net is None:
            continue
        origin = index * FINGER_PITCH
        top.insert(db.CellInstArray(finger.cell_index(), db.Trans(origin, 0)))
        centre = origin + 300
        box(top, layout, "GatPoly", centre - 150, -600, centre + 150, -300)
        box(top, layout, "Cont", centre - 80, -530, centre + 80, -370)
        if net == "VSS":
            box(top, layout, "Metal1", centre - 80, -1100, centre + 80, -340)
        else:
            box(top, layout, "Metal1", centre - 100, -560, centre + 100, -340)
        if net == "INN":
            box(top, layout, "Via1", centre - 95, -545, centre + 95, -355)
            box(top, layout, "Metal2", centre - 100, -600, centre + 100, -300)
            label(top, layout, "Metal2", net, centre, -450)
        elif net != "VSS" and net != skip_label:
            label(top, layout, "Metal1", net, centre, -450)

    # GROUND BAR
    box(top, layout, "Metal1", 200, -1200, 2200, -1000)
    label(top, layout, "Metal1", "VSS", 1200, -1100)

    draw_ring(top, layout, ring_net, ring_shift, open_at, gap, bare_side)
    if rotate:
        top.transform(db.Trans(db.Trans.R90))
    layout.write(str(path))
    return path


def check(path, *options):
    return guard_ring.main([str(path), *options])


def lines(capsys):
    return capsys.readouterr().out.strip().splitlines()


def failed(output):
    return {line.split("  ")[0].strip() for line in output if "  FAIL  " in line}


def test_good_layout_passes(tmp_path, capsys):
    assert check(build(tmp_path / "good.gds")) == 0
    output = lines(capsys)
    assert output[-1] == "guard_ring_dummies PASS"
    assert not failed(output)
    assert any(line.startswith("diffusion 1 left dummy") for line in output)


def test_module_entry_point(tmp_path):
    path = build(tmp_path / "good.gds")
    result = subprocess.run([sys.executable, "-m", "oshen_tile.checks.guard_ring", str(path), "--cell", "sense_amp"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "guard_ring_dummies PASS"


def test_rotated_layout_passes(tmp_path, capsys):
    assert check(build(tmp_path / "rotated.gds", rotate=True)) == 0
    output = lines(capsys)
    assert any(line.startswith("diffusion 1 bottom dummy") for line in output)


# One grid step, and one database unit
@pytest.mark.parametrize("gap", [5, 1])
def test_ring_with_a_gap_fails(tmp_path, capsys, gap):
    assert check(build(tmp_path / "gap.gds", open_at="gap", gap=gap)) == 1
    output = lines(capsys)
    assert output[-1] == "guard_ring_dummies FAIL"
    assert {"ring closed", "ring encloses pair"} <= failed(output)


def test_ring_short_of_its_corner_fails(tmp_path, capsys):
    assert check(build(tmp_path / "corner.gds", open_at="corner")) == 1
    assert {"ring closed", "ring encloses pair"} <= failed(lines(capsys))


def test_ring_side_without_contacts_fails(tmp_path, capsys):
    assert check(build(tmp_path / "bare.gds", bare_side="left")) == 1
    assert failed(lines(capsys)) == {"ring contacted left"}


def test_ring_on_another_net_fails(tmp_path, capsys):
    assert check(build(tmp_path / "vdd.gds", ring_net="VDD")) == 1
    assert failed(lines(capsys)) == {"ring tied"}


def test_missing_left_dummy_fails(tmp_path, capsys):
    assert check(build(tmp_path / "left.gds", fingers=(None, "INP", "INN", "VSS"))) == 1
    assert failed(lines(capsys)) == {"diffusion 1 left dummy"}


def test_missing_right_dummy_fails(tmp_path, capsys):
    assert check(build(tmp_path / "right.gds", fingers=("VSS", "INP", "INN", None))) == 1
    assert failed(lines(capsys)) == {"diffusion 1 right dummy"}


def test_dummy_on_a_signal_net_fails(tmp_path, capsys):
    assert check(build(tmp_path / "signal.gds", fingers=("VSS", "INP", "INN", "OUTN"))) == 1
    output = lines(capsys)
    assert failed(output) == {"diffusion 1 right dummy"}
    assert any("OUTN" in line for line in output)


def test_floating_dummy_fails(tmp_path, capsys):
    path = build(tmp_path / "floating.gds", fingers=("VSS", "INP", "INN", "NC"), skip_label="NC")
    assert check(path) == 1
    assert failed(lines(capsys)) == {"diffusion 1 right dummy"}


def test_pair_outside_the_ring_fails(tmp_path, capsys):
    assert check(build(tmp_path / "outside.gds", ring_shift=8000)) == 1
    output = lines(capsys)
    assert "ring encloses pair" in failed(output)
    assert "ring closed" not in failed(output)


def test_missing_gds_cannot_run(tmp_path, capsys):
    assert check(tmp_path / "absent.gds") == 2
    assert lines(capsys)[-1] == "guard_ring_dummies FAIL"


def test_garbled_gds_cannot_run(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert check(path) == 2
    assert lines(capsys)[-1] == "guard_ring_dummies FAIL"


def test_missing_input_label_cannot_run(tmp_path, capsys):
    assert check(build(tmp_path / "unlabelled.gds", skip_label="INP")) == 2
    assert "no label INP" in capsys.readouterr().err


@pytest.mark.parametrize("options", [["--cell", "nowhere"], ["--inputs", "INP,INX"], ["--ring", "AVSS"]])
def test_wrong_names_cannot_run(tmp_path, capsys, options):
    assert check(build(tmp_path / "good.gds"), *options) == 2


def test_several_top_cells_cannot_run(tmp_path, capsys):
    path = build(tmp_path / "two.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert check(path) == 2
    assert check(path, "--cell", "sense_amp") == 0


# SENSE AMPLIFIER
def test_sense_amp_layout_passes(capsys):
    path = Path(__file__).resolve().parents[1] / "build" / "gds" / "sense_amp.gds"
    assert check(path) == 0, lines(capsys)
