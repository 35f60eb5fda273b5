import math

import klayout.db as db
import pytest

from jacmod import layout_rules


def draw(path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layout_rules.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, metal=True):
    """1 um square substrate tie with its lower left corner at x, y."""
    shapes = [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
              ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]
    if metal:
        shapes.append(("Metal1", (x + 0.3, y + 0.3, x + 0.7, y + 0.7)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def run(path, capsys, *options):
    status = layout_rules.main([str(path), *options])
    return status, capsys.readouterr().out


# LU.b

@pytest.mark.parametrize("gap, status", [(19.99, 0), (20.0, 0), (20.01, 1)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_tie_distance_limit(tmp_path, capsys, gap, status, tie_first):
    # the far end of the N+ area lies gap away from the tie
    if tie_first:
        shapes = tie(0, 0) + nplus(gap - 1, 0, 1 + gap, 1)
    else:
        shapes = nplus(0, 0, 2, 1) + tie(gap, 0)
    result, out = run(draw(tmp_path / "tie.gds", shapes), capsys)
    assert result == status, out
    assert ("LU.b violation" in out) == (status == 1)


@pytest.mark.parametrize("offset, status", [(14.1, 0), (14.2, 1)])
def test_tie_distance_is_euclidean(tmp_path, capsys, offset, status):
    # far corner 14.1 um each way is 19.94 um away, 14.2 um is 20.08 um
    shapes = tie(0, 0) + nplus(offset - 1, offset - 1, 1 + offset, 1 + offset)
    assert run(draw(tmp_path / "tie.gds", shapes), capsys)[0] == status


def test_far_part_of_a_long_area_fails(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(1.5, 0, 45, 1)
    status, out = run(draw(tmp_path / "tie.gds", shapes), capsys)
    assert status == 1
    assert "LU.b violation at (21.000, 0.000) to (45.000, 1.000) um" in out


def test_tie_without_metal_does_not_count(tmp_path, capsys):
    shapes = tie(0, 0, metal=False) + nplus(2, 0, 4, 1)
    assert run(draw(tmp_path / "tie.gds", shapes), capsys)[0] == 1


def test_tie_inside_nwell_does_not_count(tmp_path, capsys):
    shapes = tie(0, 0) + [("NWell", (-1, -1, 2, 2))] + nplus(3, 0, 5, 1)
    assert run(draw(tmp_path / "tie.gds", shapes), capsys)[0] == 1


def test_nplus_inside_nwell_needs_no_tie(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 1) + [("NWell", (-1, -1, 3, 2)), ("Metal1", (0, 0, 2, 1))]
    assert run(draw(tmp_path / "tie.gds", shapes), capsys)[0] == 0


def test_nplus_is_activ_without_psd(tmp_path, capsys):
    # p+ Activ far from any tie is not N+, the same Activ without pSD is
    shapes = tie(0, 0) + [("Activ", (30, 0, 32, 1)), ("pSD", (29.9, -0.1, 32.1, 1.1))]
    assert run(draw(tmp_path / "p.gds", shapes), capsys)[0] == 0
    shapes = tie(0, 0) + [("Activ", (30, 0, 32, 1))]
    assert run(draw(tmp_path / "n.gds", shapes), capsys)[0] == 1


def test_ring_tie_covers_its_inside(tmp_path, capsys):
    ring = []
    for layer, grow in (("Activ", 0), ("pSD", 0.1)):
        ring += [(layer, (-21 - grow, -21 - grow, 21 + grow, -20 + grow)),
                 (layer, (-21 - grow, 20 - grow, 21 + grow, 21 + grow)),
                 (layer, (-21 - grow, -21 - grow, -20 + grow, 21 + grow)),
                 (layer, (20 - grow, -21 - grow, 21 + grow, 21 + grow))]
    ring += [("Cont", (-20.58, -20.58, -20.42, -20.42)), ("Metal1", (-21, -21, -20, -20))]
    # 19 um inside the ring but 27 um from its only contact
    assert run(draw(tmp_path / "ring.gds", ring + nplus(-1, -1, 1, 1)), capsys)[0] == 0
    unconnected = [(layer, box) for layer, box in ring if layer != "Metal1"]
    assert run(draw(tmp_path / "ring.gds", unconnected + nplus(-1, -1, 1, 1)), capsys)[0] == 1


@pytest.mark.parametrize("outer", [False, True])
def test_disc_bounds_the_circle(outer):
    radius = 20000
    polygon = layout_rules.disc(radius, outer)
    points = list(polygon.each_point_hull())
    assert len(points) == layout_rules.DISC_CORNERS
    distances = [math.hypot(point.x, point.y) for point in points]
    if outer:
        # every edge stays outside the circle
        for first, second in zip(points, points[1:] + points[:1]):
            edge = db.Edge(first, second)
            assert abs(edge.distance(db.Point(0, 0))) >= radius - 1e-6
        assert max(distances) < radius * 1.001
    else:
        assert max(distances) <= radius
        assert min(distances) > radius - 2


# wide-line spacing

def pair(layer, wide, narrow, gap, run_length, wide_first, length=None):
    """A wide line and a narrow line side by side on one layer, gap apart over run_length."""
    length = length or run_length + 4
    if wide_first:
        return [(layer, (0, 0, wide, length)),
                (layer, (wide + gap, 2, wide + gap + narrow, 2 + run_length))]
    return [(layer, (0, 2, narrow, 2 + run_length)),
            (layer, (narrow + gap, 0, narrow + gap + wide, length))]


M1 = dict(layer="Metal1", wide=0.5, narrow=0.2, gap=0.2, run_length=1.01)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("change, status", [
    ({}, 1),
    ({"gap": 0.22}, 0),
    ({"gap": 0.219}, 1),
    ({"run_length": 1.0}, 0),
    ({"wide": 0.30}, 0),
    ({"wide": 0.31}, 1),
])
def test_metal1_wide_spacing(tmp_path, capsys, wide_first, change, status):
    shapes = pair(**{**M1, **change}, wide_first=wide_first)
    result, out = run(draw(tmp_path / "m1.gds", shapes), capsys)
    assert result == status, out
    assert ("M1.e violation" in out) == (status == 1)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("wide, gap, status", [
    (0.40, 0.23, 1),
    (0.39, 0.23, 0),
    (0.40, 0.24, 0),
])
def test_upper_metal_wide_spacing(tmp_path, capsys, wide_first, layer, wide, gap, status):
    shapes = pair(layer, wide, 0.2, gap, 1.01, wide_first)
    result, out = run(draw(tmp_path / "mn.gds", shapes), capsys)
    assert result == status, out
    number = layer[-1]
    assert (f"M{number}.e violation" in out) == (status == 1)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("wide, run_length, status", [
    (10.01, 10.01, 1),
    (10.0, 10.01, 0),
    (10.01, 10.0, 0),
])
def test_very_wide_spacing(tmp_path, capsys, wide_first, layer, wide, run_length, status):
    shapes = pair(layer, wide, 0.5, 0.5, run_length, wide_first)
    result, out = run(draw(tmp_path / "wide.gds", shapes), capsys)
    assert result == status, out
    name = "M1.f" if layer == "Metal1" else "M2.f"
    assert (f"{name} violation" in out) == (status == 1)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("wide, gap, run_length, status", [
    (5.01, 4.9, 50.01, 1),
    (5.0, 4.9, 50.01, 0),
    (5.01, 4.9, 50.0, 0),
    (5.01, 5.0, 50.01, 0),
])
def test_topmetal2_wide_spacing(tmp_path, capsys, wide_first, wide, gap, run_length, status):
    shapes = pair("TopMetal2", wide, 2.0, gap, run_length, wide_first)
    result, out = run(draw(tmp_path / "tm2.gds", shapes), capsys)
    assert result == status, out
    assert ("TM2.bR violation" in out) == (status == 1)


def test_two_wide_lines_facing(tmp_path, capsys):
    shapes = [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.7, 0, 1.2, 5))]
    status, out = run(draw(tmp_path / "m1.gds", shapes), capsys)
    assert status == 1
    assert "M1.e violation at (0.500, 0.000) to (0.700, 5.000) um" in out
    assert "space 0.200 um" in out


def test_notch_of_a_wide_line(tmp_path, capsys):
    u_shape = [("Metal2", (0, 0, 1.2, 1)), ("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0.7, 0, 1.2, 5))]
    assert run(draw(tmp_path / "u.gds", u_shape), capsys)[0] == 1


def test_wide_line_through_hierarchy(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 0.5, 5))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0.7, 0)))
    layout.write(str(tmp_path / "h.gds"))
    assert run(tmp_path / "h.gds", capsys)[0] == 1


def test_clean_layout_passes(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(3, 0, 5, 1) + pair(**M1, wide_first=True)[:1]
    status, out = run(draw(tmp_path / "clean.gds", shapes), capsys)
    assert status == 0
    assert out.rstrip().endswith("LAYOUT RULES PASS")


# inputs that cannot be checked

def test_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path / "none.gds", capsys)[0] == 2


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout at all" * 20)
    assert run(path, capsys)[0] == 2


def test_cut_off_file_fails(tmp_path, capsys):
    path = draw(tmp_path / "whole.gds", pair(**M1, wide_first=True))
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    assert run(cut, capsys)[0] == 2


def test_file_without_cells_fails(tmp_path, capsys):
    assert run(draw(tmp_path / "empty.gds", [], cells=()), capsys)[0] == 2


def test_empty_top_cell_fails(tmp_path, capsys):
    assert run(draw(tmp_path / "empty.gds", []), capsys)[0] == 2


def test_foreign_layers_only_fail(tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(999, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "foreign.gds"))
    assert run(tmp_path / "foreign.gds", capsys)[0] == 2


def test_several_top_cells_need_a_name(tmp_path, capsys):
    path = draw(tmp_path / "two.gds", pair(**M1, wide_first=True), cells=("first", "second"))
    assert run(path, capsys)[0] == 2
    assert run(path, capsys, "--top", "second")[0] == 1
    assert run(path, capsys, "--top", "third")[0] == 2
