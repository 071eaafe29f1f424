"""Tests of tools/layout_rules.py on small layouts built in a temporary folder."""
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "layout_rules.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import layout_rules as lr  # noqa: E402

M1, M2, M3 = lr.METALS["Metal1"], lr.METALS["Metal2"], lr.METALS["Metal3"]
TM2 = lr.METALS["TopMetal2"]


def write(folder, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = str(folder / "case.gds")
    layout.write(path)
    return path


def run(path, *cell):
    return subprocess.run([sys.executable, TOOL, path, *cell],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = dict(re.fullmatch(r"(\w+) = (\d+)", line).groups()
                  for line in lines[-2:])
    return int(values["lu_b_violations"]), int(values["wide_space_violations"])


def check(folder, shapes):
    return figures(run(write(folder, shapes)))


# --- LU.b

def nplus(x, y, size=0.5):
    return (lr.ACTIV, (x, y, x + size, y + size))


def tie(x, y):
    return [(lr.ACTIV, (x, y, x + 1, y + 1)),
            (lr.PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


@pytest.mark.parametrize("gap, count", [(19, 0), (21, 1)])
def test_lu_b_distance(tmp_path, gap, count):
    assert check(tmp_path, tie(0, 0) + [nplus(1 + gap, 0)]) == (count, 0)


@pytest.mark.parametrize("gap, count", [(19, 0), (21, 1)])
def test_lu_b_distance_below(tmp_path, gap, count):
    assert check(tmp_path, tie(0, 0) + [nplus(0, -gap - 0.5)]) == (count, 0)


@pytest.mark.parametrize("offset, count", [(14, 0), (15, 1)])
def test_lu_b_diagonal(tmp_path, offset, count):
    # far corners 19.9 um and 21.4 um away, both under 20 um along x and y
    shapes = tie(0, 0) + [nplus(1 + offset, 1 + offset, 0.1)]
    assert check(tmp_path, shapes) == (count, 0)


def test_lu_b_every_part(tmp_path):
    strip = (lr.ACTIV, (11, 0, 31, 1))
    result = run(write(tmp_path, tie(0, 0) + [strip]))
    assert figures(result) == (1, 0)
    assert "LU.b N+Activ at (26.000, 0.500) um" in result.stdout


@pytest.mark.parametrize("well", [lr.NWELL, lr.PWELL_BLOCK])
def test_lu_b_nplus_in_well(tmp_path, well):
    shapes = tie(0, 0) + [nplus(22, 0), (well, (21, -1, 25, 3))]
    assert check(tmp_path, shapes) == (0, 0)


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [nplus(11, 0), (lr.NWELL, (-1, -1, 2, 2))]
    assert check(tmp_path, shapes) == (1, 0)


def test_lu_b_nsd_block_is_no_nplus(tmp_path):
    shapes = tie(0, 0) + [nplus(22, 0), (lr.NSD_BLOCK, (21, -1, 25, 3))]
    assert check(tmp_path, shapes) == (0, 0)


def test_lu_b_several_both_orders(tmp_path):
    shapes = tie(0, 0) + [nplus(22, 0), nplus(-40, 0), nplus(0, 30),
                          nplus(10, 10)]
    assert check(tmp_path, shapes) == (3, 0)
    assert check(tmp_path, shapes[::-1]) == (3, 0)


# --- wide-metal spacing

def pair(layer, width, space, run, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, width, run)),
            (layer, (width + space, 0, width + space + other_width, run))]


@pytest.mark.parametrize("space, count", [(0.25, 0), (0.23, 1)])
def test_metal2_wide(tmp_path, space, count):
    assert check(tmp_path, pair(M2, 0.5, space, 5)) == (0, count)


@pytest.mark.parametrize("space, count", [(0.25, 0), (0.23, 1)])
def test_metal2_wide_beside_narrow(tmp_path, space, count):
    assert check(tmp_path, pair(M2, 0.5, space, 5, 0.2)) == (0, count)
    assert check(tmp_path, pair(M2, 0.2, space, 5, 0.5)) == (0, count)


@pytest.mark.parametrize("width", [0.3, 0.39])
@pytest.mark.parametrize("space", [0.21, 0.23])
def test_metal2_narrow_not_counted(tmp_path, width, space):
    assert check(tmp_path, pair(M2, width, space, 5)) == (0, 0)


def test_metal2_width_threshold(tmp_path):
    assert check(tmp_path, pair(M2, 0.4, 0.23, 5)) == (0, 1)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal2_run(tmp_path, run, count):
    shapes = [(M2, (0, 0, 0.5, 5)), (M2, (0.73, 2, 0.93, 2 + run))]
    assert check(tmp_path, shapes) == (0, count)


@pytest.mark.parametrize("space, count", [(0.59, 1), (0.61, 0)])
def test_metal2_ten_micron(tmp_path, space, count):
    assert check(tmp_path, pair(M2, 12, space, 20)) == (0, count)


@pytest.mark.parametrize("width, run", [(9.5, 20), (12, 9.5)])
def test_metal2_ten_micron_thresholds(tmp_path, width, run):
    assert check(tmp_path, pair(M2, width, 0.59, run)) == (0, 0)


@pytest.mark.parametrize("width, space, count", [(0.35, 0.21, 1),
                                                 (0.35, 0.23, 0),
                                                 (0.28, 0.19, 0)])
def test_metal1(tmp_path, width, space, count):
    assert check(tmp_path, pair(M1, width, space, 5)) == (0, count)


@pytest.mark.parametrize("space, run, count", [(4.9, 60, 1), (5.1, 60, 0),
                                               (4.9, 45, 0)])
def test_topmetal2(tmp_path, space, run, count):
    assert check(tmp_path, pair(TM2, 6, space, run)) == (0, count)


def test_violation_line(tmp_path):
    result = run(write(tmp_path, pair(M2, 0.5, 0.23, 4)))
    assert result.stdout.splitlines()[0] == "M2.e Metal2 at (0.615, 2.000) um"


def test_wide_space_several_both_orders(tmp_path):
    shapes = [(M2, (0, 0, 0.5, 5)), (M2, (0.73, 0, 1.23, 5)),
              (M2, (1.45, 0, 1.65, 5)), (M2, (1.88, 0, 2.08, 5))]
    shapes += pair(M3, 0.5, 0.2, 3) + pair(M1, 0.5, 0.3, 3)
    forward = run(write(tmp_path, shapes))
    backward = run(write(tmp_path, shapes[::-1]))
    assert figures(forward) == figures(backward) == (0, 3)
    assert sorted(forward.stdout.splitlines()) \
        == sorted(backward.stdout.splitlines())


# --- bad input

def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "violations" not in result.stdout


def test_missing_file(tmp_path):
    assert_fails(run(str(tmp_path / "none.gds")), "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run(str(path)), "empty file")


def test_garbled_file(tmp_path):
    path = write(tmp_path, pair(M2, 0.5, 0.23, 5))
    with open(path, "r+b") as stream:
        stream.truncate(os.path.getsize(path) // 2)
    assert_fails(run(path), "cannot read the layout")

    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    assert_fails(run(str(text)), "cannot read the layout")


def test_unknown_cell(tmp_path):
    path = write(tmp_path, pair(M2, 0.5, 0.23, 5))
    assert_fails(run(path, "nocell"), "no cell nocell")
    assert figures(run(path, "top")) == (0, 1)


def test_no_layers(tmp_path):
    path = write(tmp_path, [((5, 0), (0, 0, 1, 1)), (lr.PSD, (0, 0, 1, 1))])
    assert_fails(run(path), "no shapes on Activ")


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("a", "b"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*M2)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert_fails(run(path), "2 top cells")
    assert figures(run(path, "b")) == (0, 0)


# --- the kit's layer table and PCells

def kit_tech():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                        "klayout")


def test_layers_match_kit():
    with open(os.path.join(kit_tech(), "tech", "sg13g2.lyp")) as stream:
        text = stream.read()
    kit = {name: tuple(map(int, source.split("/")))
           for name, source in re.findall(
               r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", text)}
    ours = {"Activ.drawing": lr.ACTIV, "pSD.drawing": lr.PSD,
            "nSD.block": lr.NSD_BLOCK, "NWell.drawing": lr.NWELL,
            "PWell.block": lr.PWELL_BLOCK}
    ours.update({f"{name}.drawing": layer
                 for name, layer in lr.METALS.items()})
    for name, layer in ours.items():
        assert kit[name] == layer, name


@pytest.mark.parametrize("gap, count", [(25, 1), (10, 0)])
def test_kit_pcells(tmp_path, gap, count):
    tech = kit_tech()
    sys.path += [os.path.join(tech, "python"),
                 os.path.join(tech, "python", "pycell4klayout-api", "source",
                              "python")]
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    nmos = layout.create_cell("nmosHV", "SG13_dev",
                              {"w": "1u", "l": "0.45u", "ng": "1"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    activ = layout.layer(*lr.ACTIV)
    nmos_right = nmos.bbox_per_layer(activ).right
    ptap_left = ptap.bbox_per_layer(activ).left
    shift = nmos_right - ptap_left + round(gap / layout.dbu)
    top.insert(db.CellInstArray(nmos.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(shift, 0)))
    path = str(tmp_path / "pcells.gds")
    layout.write(path)

    assert figures(run(path)) == (count, 0)


# --- several blocks in one run

def blocks(tmp_path, cases):
    for name, shapes in cases.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        layout.write(str(tmp_path / f"{name}.gds"))
    return str(tmp_path)


def run_blocks(folder, *names):
    return subprocess.run([sys.executable, TOOL, "--blocks", folder, *names],
                          capture_output=True, text=True)


def test_blocks_add_up_and_name_their_block(tmp_path):
    folder = blocks(tmp_path, {"left": pair(M2, 0.5, 0.23, 4),
                               "right": tie(0, 0) + [nplus(22, 0)] + pair(M3, 0.5, 0.2, 3)})
    forward = run_blocks(folder, "left", "right")
    backward = run_blocks(folder, "right", "left")
    assert figures(forward) == figures(backward) == (1, 2)
    lines = forward.stdout.splitlines()
    assert "M2.e Metal2 at (0.615, 2.000) um in left" in lines
    assert any(line.startswith("LU.b N+Activ") and line.endswith("in right") for line in lines)
    assert figures(run_blocks(folder, "left")) == (0, 1)


def test_a_missing_block_fails_the_run(tmp_path):
    folder = blocks(tmp_path, {"left": pair(M2, 0.5, 0.23, 4)})
    result = run_blocks(folder, "left", "gone")
    assert_fails(result, "gone.gds: no such file")
    assert run_blocks(folder).returncode == 2
