import dataclasses
import hashlib

import klayout.db as db
import pytest

from reusablewellsizer import cells, layout
from reusablewellsizer.layout.bitcell import draw_bitcell
from reusablewellsizer.circuit import Device
from reusablewellsizer.layout.primitives import Canvas, mos, stack, strip
from reusablewellsizer.layout.row import latchup_misses
from reusablewellsizer.layout.tub import Tub
from reusablewellsizer.rules import layer, rule
from reusablewellsizer.sizing import BitcellSizes


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = layout.write_layouts(folder)
    read = db.Layout()
    read.read(str(folder / "dlc6t_tile.gds"))
    return folder, paths, read


def region(read, name, purpose="drawing"):
    top = read.top_cell()
    return db.Region(top.begin_shapes_rec(read.layer(*layer(name, purpose)))).merged()


def um2(value):
    return value * 1e-6


def test_files_and_top_cell(written):
    folder, paths, read = written
    assert [path.name for path in paths] == ["dlc6t_tile.gds", "dlc6t.gds", "dlc_row8.gds"]
    assert read.top_cell().name == "dlc6t_tile"
    assert {read.cell(index).name for index in read.top_cell().called_cells()} == {"dlc6t"}


def test_output_is_deterministic(written, tmp_path):
    folder, _, _ = written
    again = layout.write_layouts(tmp_path)
    for path in again:
        assert path.read_bytes() == (folder / path.name).read_bytes()


def test_ports_labelled_on_metal_in_the_top_cell(written):
    _, _, read = written
    top = read.top_cell()
    found = {}
    for metal in ("met1", "met2"):
        pins = region(read, metal, "pin")
        drawn = region(read, metal)
        for shape in top.shapes(read.layer(*layer(metal, "pin"))).each(db.Shapes.STexts):
            point = db.Point(shape.text.x, shape.text.y)
            assert not pins.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
            assert not drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
            found[shape.text.string] = metal
    assert sorted(found) == sorted(cells.PORTS)
    assert found["BL"] == found["BLB"] == "met2"


def test_tub_shapes(written):
    _, _, read = written
    dnwell, nwell = region(read, "dnwell"), region(read, "nwell")
    assert dnwell.count() == 1 and nwell.count() == 1
    ring = next(iter(nwell.each()))
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outline = db.Region(db.Polygon(list(ring.each_point_hull())))
    grid = 1e-3
    assert (dnwell - outline).is_empty()
    assert (hole - dnwell).is_empty()
    inside = hole.sized(int(round(rule("nwell.6") / grid)))
    assert (inside - dnwell).is_empty()
    outside = dnwell.sized(int(round(rule("nwell.5") / grid)))
    assert (outside - outline).is_empty()
    assert min(dnwell.bbox().width(), dnwell.bbox().height()) * grid >= rule("dnwell.1")


def _assert_junctions_drawn(junctions, read):
    dnwell, nwell = region(read, "dnwell"), region(read, "nwell")
    outline = db.Region(db.Polygon(list(next(iter(nwell.each())).each_point_hull())))
    hole = dnwell - nwell
    assert junctions.pwell_dnwell_area == pytest.approx(um2(hole.area()), abs=1e-6)
    assert junctions.pwell_dnwell_perimeter == pytest.approx(hole.perimeter() * 1e-3, abs=1e-6)
    assert junctions.dnwell_substrate_area == pytest.approx(um2(dnwell.area()), abs=1e-6)
    assert junctions.dnwell_substrate_perimeter == pytest.approx(dnwell.perimeter() * 1e-3, abs=1e-6)
    assert junctions.nwell_substrate_area == pytest.approx(um2((nwell - dnwell).area()), abs=1e-6)
    assert junctions.nwell_substrate_perimeter == pytest.approx(outline.perimeter() * 1e-3, abs=1e-6)


def test_junctions_equal_the_drawn_shapes(written):
    _, _, read = written
    _assert_junctions_drawn(layout.tub_junctions(), read)


def test_every_device_drawn_once(written):
    _, _, read = written
    circuit = cells.bitcell()
    built = layout.build_tile()[1]
    names = [gate.device.name for gate in built.bitcell.gates]
    assert sorted(names) == sorted(device.name for device in circuit.devices)

    gates = region(read, "poly") & region(read, "diff")
    assert gates.count() == len(circuit.devices)
    nwell, hole = region(read, "nwell"), region(read, "dnwell") - region(read, "nwell")
    for gate in built.bitcell.gates:
        device = circuit.device(gate.device.name)
        assert gate.device == device
        box = gate.box.to_itype(1e-3)
        drawn = gates.interacting(db.Region(box))
        assert drawn.count() == 1 and next(iter(drawn.each())).bbox() == box
        assert box.width() * 1e-3 == pytest.approx(device.length)
        assert box.height() * 1e-3 == pytest.approx(device.finger_width)
        well = hole if device.kind == "nfet" else nwell
        assert (db.Region(box) - well).is_empty()


def test_taps(written):
    _, _, read = written
    taps = region(read, "tap")
    nwell, dnwell = region(read, "nwell"), region(read, "dnwell")
    assert taps.count() == 3
    assert (taps & nwell).count() == 1
    assert (taps.inside(dnwell) - nwell).count() == 1
    assert taps.outside(dnwell).outside(nwell).count() == 1


def test_other_sizes_build():
    sizes = BitcellSizes(1.2, 0.18, 0.6, 0.2, 0.8, 0.25)
    built = layout.build_tile(sizes)[1]
    assert {gate.device.name: round(gate.box.height(), 3) for gate in built.bitcell.gates}["PD2"] == 1.2


def test_bad_circuits_raise():
    circuit = cells.bitcell()
    renamed = tuple(dataclasses.replace(device, name="AXX") if device.name == "AX2" else device for device in circuit.devices)
    with pytest.raises(KeyError):
        draw_bitcell(db.Layout(), dataclasses.replace(circuit, devices=renamed))
    lopsided = tuple(dataclasses.replace(device, width=device.width + 0.005) if device.name == "PD1" else device
                     for device in circuit.devices)
    with pytest.raises(ValueError):
        draw_bitcell(db.Layout(), dataclasses.replace(circuit, devices=lopsided))
    with pytest.raises(ValueError):
        layout.build_tile(BitcellSizes(0.42, 0.15, 0.415, 0.15, 0.42, 0.15))
    with pytest.raises(ValueError):
        layout.build_tile(BitcellSizes(0.42, 0.15, 0.6, 0.15, 0.42, 0.15))


def test_strip_checks_its_nets():
    circuit = cells.bitcell()
    canvas = Canvas(db.Layout(), "strip")
    with pytest.raises(ValueError):
        strip(canvas, "nfet", [("contact", "BL", None), ("gate", circuit.device("AX1"), 0), ("contact", "QB", None)], 0, 0)
    with pytest.raises(ValueError):
        strip(canvas, "pfet", [("contact", "BL", None), ("gate", circuit.device("AX1"), 0), ("contact", "Q", None)], 0, 0)
    with pytest.raises(ValueError):
        strip(canvas, "nfet", [("contact", "BL", 0.2), ("gate", circuit.device("AX1"), 0), ("contact", "Q", None)], 0, 0)


def test_tub_limits():
    with pytest.raises(ValueError):
        Tub(db.DBox(0, 0, 1.2, 3))
    with pytest.raises(ValueError):
        Tub(db.DBox(0, 0, 3, 3), (1.0, None, None, None))


def test_fingers():
    canvas = Canvas(db.Layout(), "fingers")
    device = Device("MN", "nfet", "D", "G", "S", "B", 1.5, 0.18, fingers=3)
    drawn = mos(canvas, device, 0, 0)
    assert [gate.finger for gate in drawn.gates] == [0, 1, 2]
    assert [contact.net for contact in drawn.contacts] == ["S", "D", "S", "D"]
    assert all(round(gate.box.height(), 3) == 0.5 and round(gate.box.width(), 3) == 0.18 for gate in drawn.gates)
    assert canvas.region("diff").merged().count() == 1
    assert (canvas.region("poly") & canvas.region("diff")).merged().count() == 3


def test_stack_pads_have_legal_areas():
    canvas = Canvas(db.Layout(), "stack")
    stack(canvas, 0, 0, "met2")
    for name, area in (("li", "li.6"), ("met1", "m1.6"), ("met2", "m2.6")):
        assert canvas.region(name).merged().area() * 1e-6 > rule(area)
    with pytest.raises(ValueError):
        stack(canvas, 0, 0, "met3")


# the sizes of data/sizes.json when the row was drawn, so that hand figures below stay fixed
SIZES = BitcellSizes(1.47, 0.25, 1.47, 0.25, 1.04, 0.15)


def fingerprint(read, cell):
    """Digest of a cell's own shapes and placements, independent of how the GDS writer orders them."""
    lines = []
    for index in read.layer_indexes():
        info = read.get_info(index)
        for shape in cell.shapes(index).each():
            lines.append(f"{info.layer}/{info.datatype} {shape}")
    for instance in cell.each_inst():
        lines.append(f"{read.cell(instance.cell_index).name} {instance.trans}")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def test_tile_and_bitcell_drawn_as_before(tmp_path):
    # digests of dlc6t_tile and dlc6t at SIZES before the row shared their taps and tub
    layout.write_layouts(tmp_path, SIZES)
    read = db.Layout()
    read.read(str(tmp_path / "dlc6t_tile.gds"))
    assert fingerprint(read, read.cell("dlc6t_tile")) == \
        "2b18d9feec563bc73ddc012f9e3d1332dea96f973c26424109e462248b5d527d"
    assert fingerprint(read, read.cell("dlc6t")) == "829499f5a88cd6391293ea200968bc53bdaec8fd722860bec89c0069314ad285"
    row = db.Layout()
    row.read(str(tmp_path / "dlc_row8.gds"))
    assert fingerprint(row, row.cell("dlc6t")) == fingerprint(read, read.cell("dlc6t"))


def test_fingerprint_sees_a_moved_shape():
    built, tile = layout.build_tile(SIZES)
    before = fingerprint(built, tile.canvas.cell)
    tile.canvas.box("met1", 0, 0, 0.3, 0.3)
    assert fingerprint(built, tile.canvas.cell) != before


@pytest.fixture(scope="module")
def row_read(written):
    folder, _, _ = written
    read = db.Layout()
    read.read(str(folder / "dlc_row8.gds"))
    return read


def test_row_top_cell_and_ports(row_read):
    top = row_read.top_cell()
    assert top.name == "dlc_row8"
    assert {row_read.cell(index).name for index in top.called_cells()} == {"dlc6t"}
    found = {}
    for metal in ("met1", "met2"):
        drawn = region(row_read, metal)
        for shape in top.shapes(row_read.layer(*layer(metal, "pin"))).each(db.Shapes.STexts):
            point = db.Point(shape.text.x, shape.text.y)
            assert not drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
            found[shape.text.string] = metal
    assert sorted(found) == sorted(cells.row_ports())
    assert {found[f"BL{index}"] for index in range(8)} == {found[f"BLB{index}"] for index in range(8)} == {"met2"}


def test_row_devices_taps_and_tub(row_read):
    gates = region(row_read, "poly") & region(row_read, "diff")
    assert gates.count() == 8 * 6
    dnwell, nwell, taps = region(row_read, "dnwell"), region(row_read, "nwell"), region(row_read, "tap")
    assert dnwell.count() == 1 and nwell.count() == 1
    assert next(iter(nwell.each())).holes() == 1
    assert (taps & nwell).count() == 2
    assert (taps.inside(dnwell) - nwell).count() == 2
    assert taps.outside(dnwell).outside(nwell).count() == 1


@pytest.mark.parametrize("count, width", [(8, 26.85), (3, 12.7), (1, 7.04)])
def test_row_size(count, width):
    # hand: pitch 2.83 um; the nmos is 2.56 um wide; each end adds difftap.3 0.27, a tap 0.41, diff/tap.11 0.13,
    # nwell.6 1.03 and nwell.5 0.4, 2.24 um; the height is the tile's, 6.45 um
    built, row = layout.build_row(SIZES, count)
    box = row.canvas.cell.dbbox()
    assert row.pitch == pytest.approx(2.83)
    assert box.width() == pytest.approx((count - 1) * 2.83 + 2.56 + 2 * 2.24) == pytest.approx(width)
    assert box.height() == pytest.approx(6.45)


def test_row_junctions_by_hand():
    # hand: the hole is 23.99 by 2.655 um, the deep n-well 1.03 um wider on three sides and 1.32 um above,
    # 26.05 by 5.005 um, and the n-well 0.4 um wider again, 26.85 by 5.805 um
    junctions = layout.row_junctions(8, SIZES)
    assert junctions.pwell_dnwell_area == pytest.approx(23.99 * 2.655, abs=1e-6)
    assert junctions.pwell_dnwell_perimeter == pytest.approx(2 * (23.99 + 2.655), abs=1e-6)
    assert junctions.dnwell_substrate_area == pytest.approx(26.05 * 5.005, abs=1e-6)
    assert junctions.dnwell_substrate_perimeter == pytest.approx(2 * (26.05 + 5.005), abs=1e-6)
    assert junctions.nwell_substrate_area == pytest.approx(26.85 * 5.805 - 26.05 * 5.005, abs=1e-6)
    assert junctions.nwell_substrate_perimeter == pytest.approx(2 * (26.85 + 5.805), abs=1e-6)
    assert layout.row_junctions(1, SIZES).pwell_dnwell_area == pytest.approx((23.99 - 7 * 2.83) * 2.655, abs=1e-6)


def test_row_junctions_equal_the_drawn_shapes(row_read):
    _assert_junctions_drawn(layout.row_junctions(), row_read)


@pytest.mark.parametrize("count", [0, -1, 2.5, 8.0, "8", True, None])
def test_bad_cell_counts_raise(count):
    with pytest.raises(ValueError, match="positive whole number of cells"):
        layout.build_row(SIZES, count)
    with pytest.raises(ValueError, match="positive whole number of cells"):
        layout.row_junctions(count, SIZES)


def test_row_longer_than_the_taps_reach_raises():
    layout.build_row(SIZES, 9)
    with pytest.raises(ValueError, match="latch-up reach"):
        layout.build_row(SIZES, 10)


def _reach_case(kind, distance):
    """A tap's licon centred on the origin and a 0.15 um diffusion square from distance um out."""
    canvas = Canvas(db.Layout(), kind)
    tap_implant, diff_implant = ("nsdm", "psdm") if kind == "nwell" else ("psdm", "nsdm")
    if kind != "substrate":
        canvas.box(kind, -2, -2, 20, 2)
    canvas.box("tap", -0.2, -0.2, 0.2, 0.2)
    canvas.box("licon", -0.085, -0.085, 0.085, 0.085)
    canvas.box(tap_implant, -0.3, -0.3, 0.3, 0.3)
    canvas.box("diff", distance, 0, distance + 0.15, 0.15)
    canvas.box(diff_implant, distance - 0.2, -0.2, distance + 0.35, 0.35)
    return canvas


@pytest.mark.parametrize("kind", ["substrate", "dnwell", "nwell"])
def test_latchup_reach_just_inside_and_past_15_um(kind):
    assert latchup_misses(_reach_case(kind, 14.8)).is_empty()
    assert latchup_misses(_reach_case(kind, 15.05)).area() == 150 * 150


def test_latchup_without_taps_misses_every_diffusion():
    canvas = _reach_case("dnwell", 1.0)
    canvas.cell.shapes(canvas.index("licon")).clear()
    assert latchup_misses(canvas).area() == 150 * 150


def test_failed_row_writes_no_layout(tmp_path, monkeypatch):
    def refuse(*arguments, **options):
        raise ValueError("row refused")

    monkeypatch.setattr(layout, "draw_row", refuse)
    with pytest.raises(ValueError, match="row refused"):
        layout.write_layouts(tmp_path / "gds")
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())
