import random

import klayout.db as kdb
import pytest

from measure_run import ROOT, run_measure


ACTIV, CONT, NSD_BLOCK, METAL1, PSD, IND, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (8, 0), (14, 0), (27, 0), \
    (31, 0), (46, 21)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)


def measure(*args, cwd=ROOT, **environment):
    return run_measure("kit_rules", *args, cwd=cwd, **environment)


def draw(path, boxes, cells=("TOP",)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def figures(tmp_path, boxes):
    done, found = measure(draw(tmp_path / "case.gds", boxes))
    assert done.returncode == 0, done.stderr
    assert set(found) == {"tie_distance_um", "spacing_violations"}
    assert all(line.startswith("note: ") for line in done.stdout.splitlines() if "=" not in line)
    return found


# LU.b

def tie(x, y):
    """Contacted substrate tie, 1 um wide and 40 um tall, whose right edge is at x."""
    return [(ACTIV, (x - 1, y - 20, x, y + 20)), (PSD, (x - 1.2, y - 20.2, x + 0.2, y + 20.2)),
            (CONT, (x - 0.6, y - 0.08, x - 0.44, y + 0.08)), (METAL1, (x - 0.8, y - 1, x - 0.2, y + 1))]


def nplus(reach, y=0):
    """N+ active, 1 um square, whose far edge lies reach um to the right of x = 0."""
    return [(ACTIV, (reach - 1, y - 0.5, reach, y + 0.5))]


@pytest.mark.parametrize("reach", [15, 30])
def test_tie_distance_is_the_far_edge(tmp_path, reach):
    found = figures(tmp_path, tie(0, 0) + nplus(reach))
    assert found["tie_distance_um"] == pytest.approx(reach, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    tip = [(ACTIV, (10, 10, 10.6, 10.6))]
    found = figures(tmp_path, tie(0, -20) + tip)
    assert found["tie_distance_um"] == pytest.approx(10.6 * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [(10, 18), (18, 10)])
def test_worst_of_two_nplus_areas(tmp_path, order):
    areas = nplus(order[0], y=5) + nplus(order[1], y=-5)
    found = figures(tmp_path, tie(0, 0) + areas)
    assert found["tie_distance_um"] == pytest.approx(18, abs=0.01)


@pytest.mark.parametrize("cover", [NWELL, PSD, NSD_BLOCK, PWELL_BLOCK])
def test_covered_active_is_not_nplus(tmp_path, cover):
    far = [(ACTIV, (40, -1, 42, 1)), (cover, (39, -2, 43, 2))]
    found = figures(tmp_path, tie(0, 0) + nplus(15) + far)
    assert found["tie_distance_um"] == pytest.approx(15, abs=0.01)


def test_no_nplus_gives_zero(tmp_path):
    found = figures(tmp_path, tie(0, 0) + [(NWELL, (5, -5, 15, 5)), (ACTIV, (8, -1, 10, 1))])
    assert found["tie_distance_um"] == 0


@pytest.mark.parametrize("tie_boxes", [
    [],
    [(ACTIV, (-1, -20, 0, 20)), (PSD, (-1.2, -20.2, 0.2, 20.2))],
    [(ACTIV, (-1, -20, 0, 20)), (PSD, (-1.2, -20.2, 0.2, 20.2)), (CONT, (-0.6, -0.08, -0.44, 0.08))],
    tie(0, 0) + [(NWELL, (-2, -21, 1, 21))],
])
def test_nplus_without_tie_fails(tmp_path, tie_boxes):
    done, found = measure(draw(tmp_path / "case.gds", tie_boxes + nplus(15)))
    assert done.returncode == 1 and not found
    assert "no contacted substrate tie" in done.stderr


# Wide-line spacing

def lines(layer, width, space, length=5.0, second=None, shift=0.0):
    """Two vertical lines side by side, the second one moved up by shift."""
    second = width if second is None else second
    return [(layer, (0, 0, width, length)), (layer, (width + space, shift, width + space + second, shift + length))]


def violations(tmp_path, boxes):
    return figures(tmp_path, boxes)["spacing_violations"]


@pytest.mark.parametrize("space, count", [(0.25, 0), (0.23, 0), (0.2, 1)])
def test_metal1_wide_lines(tmp_path, space, count):
    assert violations(tmp_path, lines(METAL1, 0.5, space)) == count


@pytest.mark.parametrize("layer", METALN)
@pytest.mark.parametrize("space, count", [(0.26, 0), (0.23, 1), (0.22, 1)])
def test_metaln_wide_lines(tmp_path, layer, space, count):
    assert violations(tmp_path, lines(layer, 0.5, space)) == count


@pytest.mark.parametrize("layer, count", [(METAL1, 1), (METALN[0], 0)])
def test_width_limit_differs_by_layer(tmp_path, layer, count):
    assert violations(tmp_path, lines(layer, 0.35, 0.2)) == count


@pytest.mark.parametrize("layer, width", [(METAL1, 0.3), (METAL1, 0.16), (METALN[2], 0.39)])
def test_narrow_lines_do_not_count(tmp_path, layer, width):
    assert violations(tmp_path, lines(layer, width, 0.2)) == 0


@pytest.mark.parametrize("widths", [(0.5, 0.2), (0.2, 0.5)])
def test_wide_beside_narrow_in_both_orders(tmp_path, widths):
    assert violations(tmp_path, lines(METAL1, widths[0], 0.2, second=widths[1])) == 1


@pytest.mark.parametrize("shift, count", [(4.1, 0), (4.0, 0), (3.9, 1)])
def test_parallel_run_must_pass_1um(tmp_path, shift, count):
    assert violations(tmp_path, lines(METAL1, 0.5, 0.2, shift=shift)) == count


@pytest.mark.parametrize("layer", [METAL1, METALN[1]])
@pytest.mark.parametrize("space, count", [(0.7, 0), (0.5, 1)])
def test_lines_wider_than_10um(tmp_path, layer, space, count):
    assert violations(tmp_path, lines(layer, 12, space, length=20)) == count


@pytest.mark.parametrize("width, length", [(9, 20), (10, 20), (12, 10)])
def test_10um_rule_needs_width_and_run(tmp_path, width, length):
    assert violations(tmp_path, lines(METAL1, width, 0.5, length=length)) == 0


def test_10um_lines_too_close_break_both_rules(tmp_path):
    assert violations(tmp_path, lines(METAL1, 12, 0.2, length=20)) == 2


@pytest.mark.parametrize("space, length, count", [(6, 60, 0), (4, 60, 1), (4, 50, 0)])
def test_topmetal2_wide_lines(tmp_path, space, length, count):
    assert violations(tmp_path, lines(TOPMETAL2, 6, space, length=length)) == count


def test_topmetal2_inductor_is_left_out(tmp_path):
    boxes = lines(TOPMETAL2, 6, 4, length=60) + [(IND, (-1, -1, 17, 61))]
    assert violations(tmp_path, boxes) == 0


def test_topmetal2_rule_is_not_applied_below(tmp_path):
    assert violations(tmp_path, lines(METALN[3], 6, 4, length=60)) == 0


@pytest.mark.parametrize("widths", [(0.5, 0.5, 0.2), (0.2, 0.5, 0.5), (0.5, 0.2, 0.5)])
def test_count_of_three_lines(tmp_path, widths):
    x, boxes = 0.0, []
    for width in widths:
        boxes.append((METAL1, (x, 0, x + width, 5)))
        x += width + 0.2
    assert violations(tmp_path, boxes) == 2


def test_counts_add_over_layers(tmp_path):
    boxes = lines(METAL1, 0.5, 0.2) + lines(METALN[0], 0.5, 0.22) + lines(TOPMETAL2, 6, 4, length=60)
    assert violations(tmp_path, boxes) == 3


def test_notch_of_one_wide_shape(tmp_path):
    boxes = lines(METAL1, 0.5, 0.2) + [(METAL1, (0, -0.5, 1.2, 0))]
    assert violations(tmp_path, boxes) == 1


# Input

def test_several_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path / "case.gds", lines(METAL1, 0.5, 0.2), cells=("A", "B"))
    done, found = measure(path)
    assert done.returncode == 1 and not found
    assert "--cell" in done.stderr
    done, found = measure(path, "--cell", "B")
    assert done.returncode == 0 and found["spacing_violations"] == 1


def test_relative_path_from_working_directory_or_signoff_dir(tmp_path):
    (tmp_path / "layout").mkdir()
    draw(tmp_path / "layout" / "case.gds", lines(METAL1, 0.5, 0.2))
    done, found = measure("layout/case.gds", cwd=tmp_path, SIGNOFF_DIR=str(ROOT))
    assert done.returncode == 0 and found["spacing_violations"] == 1
    done, found = measure("case.gds", SIGNOFF_DIR=str(tmp_path / "layout"))
    assert done.returncode == 0 and found["spacing_violations"] == 1


def bad_input(tmp_path, name):
    path = tmp_path / "case.gds"
    if name == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif name == "empty":
        path.write_bytes(b"")
    elif name == "no cell":
        kdb.Layout().write(str(path))
    elif name == "empty cell":
        draw(path, [])
    elif name == "directory":
        path.mkdir()
    return [path] if name != "wrong cell" else [draw(path, lines(METAL1, 0.5, 0.2)), "--cell", "other"]


@pytest.mark.parametrize("name", ["missing", "random", "empty", "no cell", "empty cell", "directory", "wrong cell"])
def test_bad_input_fails(tmp_path, name):
    done, found = measure(*bad_input(tmp_path, name))
    assert done.returncode == 1 and not found and not done.stdout
    assert len(done.stderr.strip().splitlines()) == 1


# Ports of the netlist labelled in the GDS

def labelled(path, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, box in tie(0, 0):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    metal = layout.layer(*METAL1)
    for step, label in enumerate(labels):
        cell.shapes(metal).insert(kdb.DText(label, 5 + step, 0))
    layout.write(str(path))
    return path


def netlist(path, text):
    path.write_text(text)
    return path


def test_netlist_ports_all_labelled(tmp_path):
    gds = labelled(tmp_path / "core.gds", ["VDDA", "VSS", "OUTP"])
    spice = netlist(tmp_path / "core.spice", "* core\n.subckt core VDDA VSS\n+ OUTP\nX1 a b c d nmos\n.ends core\n")
    done, found = measure(gds, "--netlist", spice)
    assert done.returncode == 0, done.stderr
    assert "all 3 ports of core" in done.stdout
    assert set(found) == {"tie_distance_um", "spacing_violations"}


@pytest.mark.parametrize("labels", [["VDDA", "OUTP"], ["VSS", "OUTP"], []])
def test_netlist_port_without_label_fails(tmp_path, labels):
    gds = labelled(tmp_path / "core.gds", labels)
    spice = netlist(tmp_path / "core.spice", ".subckt core VDDA VSS OUTP\n.ends core\n")
    done, found = measure(gds, "--netlist", spice)
    assert done.returncode == 1
    assert "no label" in done.stderr
    assert found == {}


@pytest.mark.parametrize("text", [".subckt other VDDA VSS\n.ends other\n", "", "\x00\xff garbled"])
def test_netlist_without_the_cell_fails(tmp_path, text):
    gds = labelled(tmp_path / "core.gds", ["VDDA", "VSS"])
    spice = tmp_path / "core.spice"
    spice.write_bytes(text.encode("latin-1"))
    done, found = measure(gds, "--netlist", spice)
    assert done.returncode == 1
    assert found == {}


def test_missing_netlist_fails(tmp_path):
    gds = labelled(tmp_path / "core.gds", ["VDDA"])
    done, found = measure(gds, "--netlist", tmp_path / "none.spice")
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert found == {}
