"""Ring VCO layout tests"""

import json
from pathlib import Path

import klayout.db as db
import pytest

from latwick import technology as tech
from latwick.catalog import BLOCK_SIZES
from latwick.checks import layout as layout_check
from latwick.drawing import new_layout
from latwick.layout import ring_vco, save
from latwick.layout.ring_vco import dimensions, wires
from latwick.layout.ring_vco.stage import draw_stage
from latwick.layout.bandgap import pin_boxes
from latwick.primitives import transistor

ROOT = Path(__file__).resolve().parents[1]

# Cuts and the layers that they join, with via3 on capm stitching a MIM's top plate to met4
STACK = [("mcon", "li", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4"),
         ("stitch", "capm", "met4")]


def sizes():
    return json.loads(BLOCK_SIZES.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    directory = tmp_path_factory.mktemp("ring_vco")
    print("drawing the ring VCO from the committed sizes")
    drawing = ring_vco.draw(sizes())
    return save(drawing.layout, drawing.cell.name, directory), drawing


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("ring_vco")


def test_layout_check_passes(drawn, capsys):
    print("running the layout check on the ring VCO")
    assert layout_check.main([str(drawn[0]), "ring_vco", "--rings", str(ROOT / "cells" / "ring_vco.rings.toml")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "LAYOUT CHECK PASS"
    sets = sorted({line.split()[3].rstrip(":") for line in lines if line.startswith("centroid  matched set")})
    print(f"  matched sets {sets}")
    assert sets == ["resistor_array_filter"]


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    print("reading the top cell's port labels and pins")
    layout, top = read(drawn[0])
    pins = [shape.dbox for shape in top.shapes(layout.layer(*tech.LAYERS["met3_pin"])).each()]
    labels = {}
    for shape in top.shapes(layout.layer(*tech.LAYERS["met3_label"])).each():
        if shape.is_text():
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            labels[shape.dtext.string] = sum(pin.contains(point) for pin in pins)
    print(f"  labels and the pins under them {labels}")
    assert labels == {"VDD": 1, "VREF": 1, "CLK": 1, "VSS": 1}


def test_stages_are_one_cell_placed_in_a_row(drawn):
    print("counting the stage cell's instances in the top cell")
    layout, top = read(drawn[0])
    places = [instance.dcplx_trans.disp for instance in top.each_inst()
              if instance.cell.name == "ring_vco_stage"]
    print(f"  {len(places)} stages at x {[point.x for point in places]}")
    assert len(places) == sizes()["ring_vco"]["stages"]
    assert len({point.y for point in places}) == 1


def test_stage_wires_have_equal_drawn_lengths(drawn):
    print("measuring each stage wire along its drawn centre line")
    layout, top = read(drawn[0])
    drawn_metal = {name: db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
                   for name in ("met2", "met3")}
    routes = drawn[1].routes
    for route in routes:
        print(f"  {route.net}: {route.length:.3f} um on tracks {route.tracks}")
        for (x1, y1), (x2, y2) in zip(route.points, route.points[1:]):
            middle = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2).to_itype(layout.dbu)
            metal = "met2" if x1 == x2 else "met3"
            assert not drawn_metal[metal].interacting(db.Region(db.Box(middle, middle).enlarged(1, 1))).is_empty()
    assert sorted(route.net for route in routes) == [f"ring{number}" for number in range(1, 6)]
    assert len({route.length for route in routes}) == 1


def test_stage_wires_join_each_output_to_the_next_input(drawn):
    print("following each stage wire from its stage to the next")
    stage = draw_stage(new_layout(), sizes()["ring_vco"])
    order = wires.fold(5)
    for route in drawn[1].routes:
        number = int(route.net.removeprefix("ring"))
        start, end = route.points[0][0], route.points[-1][0]
        assert start == pytest.approx(order.index(number) * stage.pitch + stage.output_x)
        assert end == pytest.approx(order.index(number % 5 + 1) * stage.pitch + stage.input_x)


def nets_near_capacitors(path):
    """Return, for each MIM, its own nets and the nets of every met1 to met4 shape inside its plates."""
    layout, top = read(path)
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extraction.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("li", "mcon", "met1", "via", "met2", "via2", "met3", "met4", "capm")}
    cuts = extraction.make_layer(layout.layer(*tech.LAYERS["via3"]), "via3_drawn")
    layers["via3"], layers["stitch"] = cuts - layers["capm"], cuts & layers["capm"]
    extraction.register(layers["via3"], "via3")
    extraction.register(layers["stitch"], "stitch")
    for name in layers:
        extraction.connect(layers[name])
    for cut, lower, upper in STACK:
        extraction.connect(layers[lower], layers[cut])
        extraction.connect(layers[cut], layers[upper])
    for metal in ("met1", "met2", "met3"):
        extraction.connect(layers[metal], extraction.make_text_layer(layout.layer(*tech.LAYERS[f"{metal}_label"])))
    extraction.extract_netlist()
    circuit = extraction.netlist().circuit_by_name("ring_vco")
    shapes = {(net.cluster_id, metal): extraction.shapes_of_net(net, layers[metal], True)
              for net in circuit.each_net() for metal in ("met1", "met2", "met3", "met4")}
    names = {net.cluster_id: net.name for net in circuit.each_net()}
    found = []
    for capm in db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"]))).merged().each():
        middle = capm.bbox().center()
        own = (extraction.probe_net(layers["met4"], middle).cluster_id,
               extraction.probe_net(layers["met3"], middle).cluster_id)
        plates = (shapes[own[0], "met4"] + shapes[own[1], "met3"]).merged().interacting(db.Region(capm))
        inside = db.Region(plates.bbox())
        nets = {metal: {net for (net, layer), region in shapes.items() if layer == metal and
                        not (region & inside).is_empty()} for metal in ("met1", "met2", "met3", "met4")}
        found.append((round(capm.bbox().width() * layout.dbu, 3), own, nets))
    return found, names


def test_nothing_but_allowed_nets_inside_the_capacitors(drawn):
    print("extracting the nets inside every MIM's plates")
    load = sizes()["ring_vco"]["load"]["w"]
    found, names = nets_near_capacitors(drawn[0])
    ring_nodes = {own[0] for width, own, _ in found if width == load}
    clock = {net for net, name in names.items() if name == "CLK"}
    print(f"  {len(found)} MIMs, {len(ring_nodes)} ring nodes on the loads' top plates")
    assert len(found) == 7 and len(ring_nodes) == 5
    for width, own, nets in found:
        under = nets["met1"] | nets["met2"]
        print(f"  {width} um MIM on {[names[net] or net for net in own]}: under it "
              f"{sorted(str(names[net] or net) for net in under)}")
        assert nets["met3"] | nets["met4"] <= set(own)
        assert not (under - set(own)) & (ring_nodes | clock)


def test_main_prints_where_the_area_goes(tmp_path, capsys):
    print("drawing through main and reading its area report")
    assert ring_vco.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    shares = [float(line.split()[-2]) for line in lines if line.endswith("%")]
    summary = [line for line in lines if line.startswith("ring_vco ")][0]
    total = float(summary.split()[-2])
    print(f"  {summary}, {len(shares)} parts adding up to {sum(shares):.1f} %")
    assert (tmp_path / "ring_vco.gds").is_file()
    assert sum(shares) == pytest.approx(100.0, abs=0.5)
    assert total < 6000.0


def test_longest_picks_the_greatest_in_either_order():
    for lengths in ([44.7, 45.1], [45.1, 44.7]):
        print(f"longest of {lengths}")
        assert wires.longest(lengths) == 45.1
    with pytest.raises(ValueError, match="no wire lengths"):
        wires.longest([])


def plan(tracks, wire, order):
    return {"tracks": tracks, "wire": wire, "order": order}


def test_best_plan_picks_the_fewest_tracks_then_the_least_wire():
    fewer, more = plan(4, 200.0, 1), plan(5, 150.0, 0)
    shorter, longer = plan(4, 190.0, 3), plan(4, 200.0, 2)
    for plans, best in (([fewer, more], fewer), ([more, fewer], fewer), ([shorter, longer], shorter),
                        ([longer, shorter], shorter)):
        print(f"best of {[(item['tracks'], item['wire']) for item in plans]}")
        assert wires.best_plan(plans) is best
    with pytest.raises(ValueError, match="no choice of hairpins"):
        wires.best_plan([])


@pytest.mark.parametrize("first", [True, False])
def test_tracks_are_shared_at_the_spacing_and_split_just_inside_it(first):
    gap = dimensions.TRACK_SPACE + 2 * dimensions.TRACK_END
    for step, tracks in ((0.0, 1), (tech.GRID, 2)):
        intervals = [("left", 0.0, 10.0), ("right", 10.0 + gap - step, 20.0)]
        if not first:
            intervals.reverse()
        print(f"two wires {gap - step:.3f} um apart, listed {'left' if first else 'right'} first")
        assert max(wires.assign_tracks(intervals).values()) + 1 == tracks


def test_legs_keep_their_clearance_from_terminals():
    limit = dimensions.LEG_CLEARANCE
    for places in ([10.0 - limit, 10.0 + limit + 1.0], [10.0 + limit + 1.0, 10.0 - limit]):
        print(f"a leg at 10 um beside {places}")
        assert wires.clear_of(10.0, places)
    for places in ([10.0 + limit - tech.GRID, 20.0], [20.0, 10.0 + limit - tech.GRID]):
        print(f"a leg at 10 um beside {places}, one just inside the clearance")
        assert not wires.clear_of(10.0, places)


def test_fold_keeps_every_stage_wire_within_two_pitches():
    print("folding rings of 3 to 9 stages")
    assert wires.fold(5) == [5, 1, 4, 2, 3]
    for stages in (3, 5, 7, 9):
        spans = [abs(target - source) for _, source, target in wires.links(wires.fold(stages))]
        print(f"  {stages} stages span {spans} pitches")
        assert sorted(wires.fold(stages)) == list(range(1, stages + 1))
        assert max(spans) <= 2


@pytest.mark.parametrize("stages", [1, 2, 4, "5", None])
def test_fold_refuses_a_ring_that_can_not_oscillate(stages):
    print(f"a ring of {stages!r} stages")
    with pytest.raises(ValueError, match="odd number of stages"):
        wires.fold(stages)


def test_wire_length_adds_up_manhattan_segments_and_refuses_others():
    print("a wire down 2, across 3 and up 1")
    assert wires.wire_length([(0.0, 0.0), (0.0, -2.0), (3.0, -2.0), (3.0, -1.0)]) == 6.0
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        wires.wire_length([(0.0, 0.0), (1.0, 1.0)])
    with pytest.raises(ValueError, match="two points"):
        wires.wire_length([(0.0, 0.0)])


def test_hairpin_lies_past_the_end_or_before_the_start_either_way():
    for start, end, beyond, before in ((0.0, 10.0, 12.0, -2.0), (10.0, 0.0, -2.0, 12.0)):
        print(f"a wire from {start} to {end} um with a reach of 2 um")
        assert wires.hairpin(start, end, 2.0, "beyond") == beyond
        assert wires.hairpin(start, end, 2.0, "before") == before
    with pytest.raises(ValueError, match="beyond or before"):
        wires.hairpin(0.0, 10.0, 2.0, "above")


def test_a_row_too_short_for_any_hairpin_is_refused():
    print("planning the stage wires in a row cut off after the second stage")
    stage = draw_stage(new_layout(), sizes()["ring_vco"])
    with pytest.raises(ValueError, match="no choice of hairpins"):
        wires.plan_ring(stage, wires.fold(5), None, 0.0, 2 * stage.pitch)


@pytest.mark.parametrize("change, message", [
    (lambda ring: ring.pop("stages"), "lack stages"),
    (lambda ring: ring.update(stages=4), "odd number of stages"),
    (lambda ring: ring.update(stages="five"), "odd number of stages"),
    (lambda ring: ring["filter_capacitor"].update(units=1), "two filter capacitor units"),
    (lambda ring: ring["filter_capacitor"].update(units=3), "two filter capacitor units"),
    (lambda ring: ring["filter_capacitor"].update(input_units=2), "none or the first filter capacitor"),
    (lambda ring: ring["filter_capacitor"].pop("input_units"), "none or the first filter capacitor"),
    (lambda ring: ring["buffer"].pop(), "buffer of two inverters"),
])
def test_sizes_the_floorplan_can_not_hold_are_refused(change, message):
    changed = sizes()
    change(changed["ring_vco"])
    print(f"sizes changed, expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        ring_vco.check_sizes(changed)


def test_sizes_without_the_ring_are_refused():
    print("sizes with no ring_vco part")
    with pytest.raises(ValueError, match="no ring_vco part"):
        ring_vco.draw({"bandgap": {}})


def test_a_missing_or_garbled_sizes_file_fails(tmp_path):
    print("writing from a missing sizes file")
    with pytest.raises(FileNotFoundError):
        ring_vco.write(tmp_path, tmp_path / "missing.json")
    print("writing from a garbled sizes file")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"ring_vco": {"stages": 5,')
    with pytest.raises(json.JSONDecodeError):
        ring_vco.write(tmp_path, garbled)
    assert not (tmp_path / "ring_vco.gds").exists()


def test_lone_transistor_takes_a_source_off_its_body():
    print("an nfet on the starved node with its body on VSS")
    text = transistor.transistor_netlist("lone", 1.0, 0.5, "nfet", "starved", "out", "in", body="VSS")
    assert "X1 out in starved VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5" in text
    assert ".subckt lone out in starved VSS" in text
    cell = transistor.transistor(1.0, 0.5, "nfet", "starved", "out", "in", body="VSS")
    labels = set(pin_boxes(cell))
    print(f"  labelled {sorted(labels)}")
    assert labels == {"starved", "out", "in", "VSS"}


@pytest.mark.parametrize("body", ["out", "in"])
def test_lone_transistor_refuses_a_body_on_its_drain_or_gate(body):
    print(f"a pfet with its body on {body}")
    with pytest.raises(ValueError, match="body"):
        transistor.transistor_netlist("lone", 1.0, 1.0, "pfet", "VSS", "out", "in", body=body)


def test_lone_transistor_without_a_body_keeps_its_source_on_the_rail():
    print("a pfet whose source is VSS and whose body is not given")
    with pytest.raises(ValueError, match="source"):
        transistor.transistor_netlist("lone", 1.0, 1.0, "pfet", "VSS", "out", "in")
    print("the same pfet with its source on VDD")
    assert "X1 out in VDD VDD" in transistor.transistor_netlist("lone", 1.0, 1.0, "pfet", "VDD", "out", "in")
