"""Junction notes against the drawn wells"""

import re
from dataclasses import replace

import gdstk
import klayout.db as kdb
import pytest

from garst.bench.tubs import MODELS, BenchError, Junction, annotate, read_junctions
from garst.bench.tubs import SUBSTRATE as TUB_SUBSTRATE
from garst.build import draw
from garst.checks.isolation import InputError, read_layout
from garst.netlist import read_entries, subckt
from garst.netlist.networks import read_stage
from garst.netlist.stage import ISOLATED, stage_text
from garst.primitives.cascode import LAYERS
from tests.conftest import ROOT

TOLERANCE = 0.01
SUBSTRATE = "VSS"
CASCODE_GATES = {"switched_cascode_m3": "G3", "switched_cascode_m4": "G4"}

# conductors from the wells up to met4
DRAWN = ("nwell", "dnwell", "tap", "nsdm", "psdm", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
         "via3", "met4", "capm")
CONDUCTORS = ("nwell", "dnwell", "pwell", "ntap", "ptap", "licon", "li", "mcon", "met1", "via", "met2", "via2",
              "met3", "open_via3", "via3", "met4", "capm")
JOINS = (("dnwell", "nwell"), ("nwell", "ntap"), ("pwell", "ptap"), ("ntap", "licon"), ("ptap", "licon"),
         ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
         ("via2", "met3"), ("met3", "open_via3"), ("open_via3", "met4"), ("capm", "via3"), ("via3", "met4"))
LABELLED = ("li", "met1", "met2", "met3", "met4")

STAGE = read_stage(ROOT / "design" / "pa_stage.toml")
ENTRIES = {entry["name"]: entry for entry in read_entries(ROOT / "design" / "cells.toml")}
CELLS = sorted(ENTRIES)

# cells known to draw a well or tub, which the measurement must find
WELLED = {"fet_p_w10_nf4", "fet_p_w5_nf12", "iso_n_w5_nf2", "iso_n_w25_nf20", "guard_ring_n_fet_n_w10_nf4",
          "bias_mirror", "switched_cascode_m3", "switched_cascode_m4"}
TUBBED = ("iso_n_w5_nf2", "iso_n_w25_nf20", "switched_cascode_m3", "switched_cascode_m4")


# measurement

def _nets(layout, top):
    """Nets of the cell from the wells up to met4, named by the port labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in DRAWN:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

    # taps, the isolated p-well, and via3 off the MIM top plates
    # A via3 over capm lands on the top plate, so only via3 away from capm joins met3.
    derived = {"ntap": layers["tap"] & layers["nsdm"], "ptap": layers["tap"] & layers["psdm"],
               "pwell": layers["dnwell"] - layers["nwell"], "open_via3": layers["via3"].not_interacting(layers["capm"])}
    for name, region in derived.items():
        l2n.register(region, name)
    layers.update(derived)

    # connect and name
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for first, second in JOINS:
        l2n.connect(layers[first], layers[second])
    for metal in LABELLED:
        index = layout.find_layer(*LAYERS[f"{metal}_label"])
        if index is not None:
            l2n.connect(layers[metal], l2n.make_text_layer(index, f"{metal}_label"))
    l2n.extract_netlist()
    return l2n, layers


def _figures(region, dbu):
    """Area and perimeter of a region in um2 and um, the edges of any holes counted."""
    return region.area() * dbu ** 2, sum(polygon.perimeter() for polygon in region.each()) * dbu


def _substrate(l2n, layers, circuit, tubs):
    """Name of the net of the substrate taps, or VSS where the cell has none."""
    names = set()
    for net in circuit.each_net():
        if not (l2n.shapes_of_net(net, layers["ptap"], True) - tubs).is_empty():
            names.add(net.expanded_name())
    if len(names) > 1:
        raise ValueError(f"substrate taps on more than one net ({', '.join(sorted(names))})")
    return names.pop() if names else SUBSTRATE


def _wells(path, cell):
    """The merged n-wells, deep n-wells and p-wells of a cell by net, the substrate's net name and the unit."""
    layout, top = read_layout(path, cell)
    l2n, layers = _nets(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    regions = {name: [] for name in ("nwell", "dnwell", "pwell")}
    for net in circuit.each_net():
        for name, found in regions.items():
            for polygon in l2n.shapes_of_net(net, layers[name], True).merged().each():
                found.append((net.expanded_name(), kdb.Region(polygon)))
    tubs = kdb.Region()
    for _, region in regions["dnwell"]:
        tubs += region
    substrate = _substrate(l2n, layers, circuit, tubs) if regions["nwell"] or regions["dnwell"] else SUBSTRATE
    return regions, tubs, substrate, layout.dbu


def _outline(regions, net, tub):
    """A deep n-well merged with the n-wells of its own net that touch it."""
    outline = tub.dup()
    for name, region in regions["nwell"]:
        if name == net and not region.interacting(tub).is_empty():
            outline += region
    return outline.merged()


def drawn_junctions(path, cell):
    """Every well and tub junction drawn in a cell's GDS, between the nets of its two sides."""
    regions, tubs, substrate, dbu = _wells(path, cell)
    junctions = []

    # n-wells off the deep n-wells, each with its holes
    for net, region in regions["nwell"]:
        if region.interacting(tubs).is_empty():
            junctions.append(Junction(cell, "ps2nw", substrate, net, *_figures(region, dbu)))

    # deep n-wells, and the n-well ring where it reaches past one
    for net, region in regions["dnwell"]:
        if any(polygon.holes() for polygon in region.each()):
            raise ValueError(f"{cell}: the deep n-well on {net} has a hole, which no note can give")
        tub = _figures(region, dbu)
        junctions.append(Junction(cell, "ps2dn", substrate, net, *tub))
        outline = _figures(_outline(regions, net, region), dbu)
        if outline[0] - tub[0] > 1e-6:
            junctions.append(Junction(cell, "ps2nw", substrate, net, outline[0] - tub[0], outline[1] - tub[1]))

    # p-wells inside the deep n-wells
    for net, region in regions["pwell"]:
        tub = next((name for name, outline in regions["dnwell"] if (region - outline).is_empty()), None)
        if tub is None:
            raise ValueError(f"{cell}: the p-well on {net} lies in no single deep n-well")
        junctions.append(Junction(cell, "pw2dn", net, tub, *_figures(region, dbu)))
    return junctions


def drawn_tubs(path, cell):
    """Area and perimeter against the substrate of each tub net, its tub outlines and other n-wells together."""
    regions, tubs, substrate, dbu = _wells(path, cell)
    found = {}
    for net in dict.fromkeys(name for name, _ in regions["dnwell"]):
        parts = [_outline(regions, net, region) for name, region in regions["dnwell"] if name == net]
        parts += [well for name, well in regions["nwell"] if name == net and well.interacting(tubs).is_empty()]
        figures = [_figures(part, dbu) for part in parts]
        found[net] = Junction(cell, "tub", substrate, net, sum(area for area, _ in figures),
                              sum(perimeter for _, perimeter in figures))
    return list(found.values())


def compare(notes, drawn, tolerance=TOLERANCE):
    """Every disagreement between the junction notes of a cell and its drawn junctions."""
    problems = []
    for model in MODELS:
        noted = sorted((note for note in notes if note.model == model), key=lambda note: note.area)
        found = [junction for junction in drawn if junction.model == model]
        if len(noted) != len(found):
            problems.append(f"{len(noted)} {model} notes for {len(found)} drawn")

        # pair each note with the drawn junction of its nets closest in area
        for note in noted:
            sides = (note.anode.upper(), note.cathode.upper())
            candidates = [junction for junction in found if (junction.anode.upper(), junction.cathode.upper()) == sides]
            if not candidates:
                problems.append(f"{model} note from {note.anode} to {note.cathode}: no such junction is drawn")
                continue
            match = min(candidates, key=lambda junction: abs(junction.area - note.area))
            found.remove(match)
            for key, unit in (("area", "um2"), ("perimeter", "um")):
                noted_value, drawn_value = getattr(note, key), getattr(match, key)
                if abs(noted_value - drawn_value) > tolerance * drawn_value:
                    problems.append(f"{model} {key} from {note.anode} to {note.cathode}: "
                                    f"noted {noted_value:.6g} {unit}, drawn {drawn_value:.6g} {unit}")
    return problems


def compare_outlines(notes, tubs, tolerance=TOLERANCE):
    """Every tub whose outline against the substrate differs from the sum of the ps2dn and ps2nw notes on its net."""
    problems = []
    for tub in tubs:
        noted = [note for note in notes if note.model in ("ps2dn", "ps2nw") and note.cathode.upper() == tub.cathode.upper()]
        for key, unit in (("area", "um2"), ("perimeter", "um")):
            noted_value, drawn_value = sum(getattr(note, key) for note in noted), getattr(tub, key)
            if abs(noted_value - drawn_value) > tolerance * drawn_value:
                problems.append(f"tub {key} on {tub.cathode}: noted {noted_value:.6g} {unit}, "
                                f"drawn {drawn_value:.6g} {unit}")
    return problems


def notes_of(text, folder, subcircuit):
    path = folder / f"{subcircuit}.spice"
    path.write_text(text)
    found = read_junctions(path)
    if subcircuit not in found:
        raise BenchError(f"{path} has no subcircuit {subcircuit}")
    return found[subcircuit]


# cells of the sizing table

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Schematic text, drawn junctions and drawn tub outlines of every cell, drawn afresh."""
    folder = tmp_path_factory.mktemp("well_notes")
    cells = {}
    for name in CELLS:
        print(f"drawing {name}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw(ENTRIES[name], STAGE))
        path = folder / f"{name}.gds"
        library.write_gds(path)
        cells[name] = (subckt(ENTRIES[name], STAGE), drawn_junctions(path, name), drawn_tubs(path, name))
    return cells


def test_every_cell_with_a_well_is_measured(built):
    found = {name for name in CELLS if built[name][1]}
    tubbed = {name for name in CELLS if built[name][2]}
    models = {junction.model for name in CELLS for junction in built[name][1]}
    print(f"cells with wells: {', '.join(sorted(found))}; with tubs: {', '.join(sorted(tubbed))}")
    assert found >= WELLED
    assert tubbed == set(TUBBED)
    assert models == set(MODELS)


@pytest.mark.parametrize("name", CELLS)
def test_notes_match_the_drawn_wells(built, tmp_path, name):
    text, drawn, _ = built[name]
    notes = notes_of(text, tmp_path, name)
    for junction in drawn:
        print(f"{name} {junction.model} {junction.anode}-{junction.cathode}: "
              f"{junction.area:.4f} um2, {junction.perimeter:.4f} um drawn")
    assert compare(notes, drawn) == []


@pytest.mark.parametrize("name", sorted(WELLED))
def test_substrate_diodes_land_on_the_substrate(built, tmp_path, name):
    text, drawn, _ = built[name]
    annotated, _ = annotate(text, {name: notes_of(text, tmp_path, name)})
    ports = text.split(f".subckt {name} ")[1].splitlines()[0].split()
    (substrate,) = {junction.anode for junction in drawn if junction.model != "pw2dn"}
    expected = substrate if substrate in ports else TUB_SUBSTRATE
    anodes = [line.split()[1] for line in annotated.splitlines() if line.startswith(("Dps2nw", "Dps2dn"))]
    print(f"{name}: ports {' '.join(ports)}, substrate drawn as {substrate}, diodes from {', '.join(anodes)}")
    assert anodes and set(anodes) == {expected}


@pytest.mark.parametrize("name", ["fet_p_w10_nf4", "guard_ring_n_fet_n_w10_nf4", "bias_mirror", "iso_n_w5_nf2"])
def test_cell_with_an_unnoted_well_fails(built, tmp_path, name):
    text, drawn, _ = built[name]
    bare = re.sub(r"^\* well .*\n", "", text, flags=re.MULTILINE)
    problems = compare(notes_of(bare, tmp_path, name), drawn)
    print(problems)
    assert "0 ps2nw notes for 1 drawn" in problems


def test_ring_noted_from_the_wrong_substrate_fails(built, tmp_path):
    text, drawn, _ = built["guard_ring_n_fet_n_w10_nf4"]
    problems = compare(notes_of(text.replace("anode=B cathode=NW", "anode=VSS cathode=NW"), tmp_path,
                                "guard_ring_n_fet_n_w10_nf4"), drawn)
    print(problems)
    assert problems == ["ps2nw note from VSS to NW: no such junction is drawn"]


@pytest.mark.parametrize("name", TUBBED)
def test_tub_outline_matches_the_notes(built, tmp_path, name):
    text, _, tubs = built[name]
    for tub in tubs:
        print(f"{name} tub on {tub.cathode}: {tub.area:.4f} um2, {tub.perimeter:.4f} um drawn")
    assert compare_outlines(notes_of(text, tmp_path, name), tubs) == []


def test_tub_outline_without_the_overhang_fails(built, tmp_path):
    text, _, tubs = built["switched_cascode_m3"]
    bare = re.sub(r"^\* well ps2nw anode=VSS cathode=DNW .*\n", "", text, flags=re.MULTILINE)
    problems = compare_outlines(notes_of(bare, tmp_path, "switched_cascode_m3"), tubs)
    print(problems)
    assert [problem.split(":")[0] for problem in problems] == ["tub area on DNW", "tub perimeter on DNW"]


def test_stage_wells_match_the_cascode_cells(built, tmp_path):
    wells = [replace(junction, cathode=gate) for name, gate in CASCODE_GATES.items()
             for junction in built[name][1] if junction.model == "ps2nw" and junction.cathode == "G"]
    print(f"stage wells on {', '.join(well.cathode for well in wells)}")
    assert compare(notes_of(stage_text(STAGE), tmp_path, "pa_stage"), wells) == []


def test_stage_tub_matches_the_cascode_cells(built, tmp_path):
    _, drawn, tubs = built["switched_cascode_m3"]
    tub = [junction for junction in drawn if junction.cathode == "DNW" or junction.model == "pw2dn"]
    notes = notes_of(stage_text(STAGE), tmp_path, ISOLATED)
    problems = compare(notes, tub) + compare_outlines(notes, tubs)
    print(problems)
    assert problems == []


# the comparison itself

def scaled(text, model, key, factor):
    """The schematic text with one figure of the first note of a model scaled."""
    pattern = re.compile(rf"^(\* (?:tub|well) {model} .*\b{key}=)(\S+)", re.MULTILINE)
    return pattern.sub(lambda match: f"{match[1]}{float(match[2]) * factor:.6g}", text, count=1)


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("key", ["area", "perim"])
@pytest.mark.parametrize("factor, agrees", [(1.02, False), (0.98, False), (1.011, False), (0.989, False),
                                            (1.009, True), (0.991, True)])
def test_note_off_by_a_share_is_found(built, tmp_path, model, key, factor, agrees):
    text, drawn, _ = built["switched_cascode_m3"]
    problems = compare(notes_of(scaled(text, model, key, factor), tmp_path, "switched_cascode_m3"), drawn)
    print(f"{model} {key} times {factor}: {problems}")
    assert (problems == []) == agrees
    if not agrees:
        assert len(problems) == 1 and problems[0].startswith(f"{model} {key[:4]}")


@pytest.mark.parametrize("name", ["fet_p_w5_nf12", "guard_ring_n_fet_n_w10_nf4", "bias_mirror", "iso_n_w25_nf20"])
@pytest.mark.parametrize("key", ["area", "perim"])
@pytest.mark.parametrize("factor, agrees", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_well_note_off_by_a_share_is_found(built, tmp_path, name, key, factor, agrees):
    text, drawn, _ = built[name]
    problems = compare(notes_of(scaled(text, "ps2nw", key, factor), tmp_path, name), drawn)
    print(f"{name} ps2nw {key} times {factor}: {problems}")
    assert (problems == []) == agrees
    if not agrees:
        assert len(problems) == 1 and problems[0].startswith(f"ps2nw {key[:4]}")


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^\* well .*\n", "", text, flags=re.MULTILINE), "0 ps2nw notes for 2 drawn"),
    (lambda text: re.sub(r"^\* well .*cathode=G .*\n", "", text, flags=re.MULTILINE), "1 ps2nw notes for 2 drawn"),
    (lambda text: re.sub(r"^\* tub ps2dn .*\n", "", text, flags=re.MULTILINE), "0 ps2dn notes for 1 drawn"),
    (lambda text: text.replace("cathode=G area", "cathode=D area"), "ps2nw note from VSS to D: no such junction"),
    (lambda text: text.replace("anode=S cathode=DNW", "anode=VSS cathode=DNW"), "pw2dn note from VSS to DNW"),
    (lambda text: text.replace("anode=VSS cathode=DNW", "anode=S cathode=DNW"), "ps2dn note from S to DNW"),
    (lambda text: re.sub(r"^(\* well .*cathode=G .*)\n", r"\1\n\1\n", text, flags=re.MULTILINE), "3 ps2nw notes for 2 drawn"),
    (lambda text: re.sub(r"^(\* well ps2nw anode=VSS) cathode=DNW", r"\1 cathode=G", text, flags=re.MULTILINE),
     "ps2nw area from VSS to G"),
    (lambda text: re.sub(r"^(\* well ps2nw anode=VSS cathode=DNW) .*$", r"\1 area=2182.6 perim=199.06", text,
                         flags=re.MULTILINE), "ps2nw area from VSS to DNW"),
])
def test_missing_or_misplaced_note_is_found(built, tmp_path, edit, message):
    text, drawn, _ = built["switched_cascode_m3"]
    problems = compare(notes_of(edit(text), tmp_path, "switched_cascode_m3"), drawn)
    print(problems)
    assert any(problem.startswith(message) for problem in problems)


def test_two_switch_wells_noted_before_are_found(built, tmp_path):
    text, drawn, _ = built["switched_cascode_m3"]
    before = re.sub(r"^\* well .*cathode=G .*$", "* well ps2nw anode=VSS cathode=G area=1751.35 perim=180.9 device=XSA\n"
                    "* well ps2nw anode=VSS cathode=G area=925.798 perim=122.1 device=XSB", text, flags=re.MULTILINE)
    problems = compare(notes_of(before, tmp_path, "switched_cascode_m3"), drawn)
    print(problems)
    assert problems[0] == "3 ps2nw notes for 2 drawn"
    assert any(problem.startswith("ps2nw area") for problem in problems)


@pytest.mark.parametrize("line, message", [
    ("* well ps2nw anode=VSS cathode=G area=3502.08", "cannot read the junction note"),
    ("* well ps2nw anode=VSS cathode=G area=3502,08 perim=237.04", "area or perimeter is not a number"),
    ("* well nw2ps anode=VSS cathode=G area=3502.08 perim=237.04", "cannot read the junction note"),
])
def test_unreadable_note_fails(built, tmp_path, line, message):
    text, *_ = built["switched_cascode_m3"]
    garbled = re.sub(r"^\* well .*$", line, text, flags=re.MULTILINE)
    with pytest.raises(BenchError, match=message):
        notes_of(garbled, tmp_path, "switched_cascode_m3")


def test_schematic_without_the_cell_fails(built, tmp_path):
    text, *_ = built["switched_cascode_m3"]
    with pytest.raises(BenchError, match="has no subcircuit switched_cascode_m3"):
        notes_of(text.replace("switched_cascode_m3", "other"), tmp_path, "switched_cascode_m3")


@pytest.mark.parametrize("measure", [drawn_junctions, drawn_tubs])
def test_missing_or_garbled_gds_fails(tmp_path, measure):
    with pytest.raises(InputError, match="not found"):
        measure(tmp_path / "none.gds", "switched_cascode_m3")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    with pytest.raises(InputError, match="is not a GDSII stream"):
        measure(garbled, "switched_cascode_m3")


def _well(cathode, area, perimeter, model="ps2nw", anode=SUBSTRATE):
    return Junction("cell", model, anode, cathode, area, perimeter)


@pytest.mark.parametrize("order", [1, -1])
def test_wells_on_one_net_pair_by_area_in_either_order(order):
    drawn = [_well("G", 100.0, 40.0), _well("G", 200.0, 60.0)]
    notes = [_well("G", 200.5, 60.2), _well("G", 100.4, 40.1)][::order]
    assert compare(notes, drawn[::order]) == []
    swapped = [_well("G", 200.5, 40.1), _well("G", 100.4, 60.2)][::order]
    assert sorted(compare(swapped, drawn[::order])) == ["ps2nw perimeter from VSS to G: noted 40.1 um, drawn 60 um",
                                                        "ps2nw perimeter from VSS to G: noted 60.2 um, drawn 40 um"]


def _write(tmp_path, name, shapes, labels=()):
    """A one-cell GDS of (layer, polygon) shapes and (text, layer, point) labels."""
    cell = gdstk.Cell(name)
    for layer, polygon in shapes:
        polygon.layer, polygon.datatype = LAYERS[layer]
        cell.add(polygon)
    for text, layer, point in labels:
        cell.add(gdstk.Label(text, point, layer=LAYERS[layer][0], texttype=LAYERS[layer][1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(tmp_path / f"{name}.gds")
    return tmp_path / f"{name}.gds"


def _ring(layer, outer, hole):
    return [(layer, polygon) for polygon in gdstk.boolean(gdstk.rectangle(*outer), gdstk.rectangle(*hole), "not")]


def test_well_ring_counts_both_edges(tmp_path):
    path = _write(tmp_path, "ring", _ring("nwell", ((0, 0), (10, 10)), ((4, 4), (6, 6))))
    (ring,) = drawn_junctions(path, "ring")
    print(ring)
    assert (ring.model, ring.anode) == ("ps2nw", SUBSTRATE)
    assert ring.area == pytest.approx(96.0, abs=1e-6) and ring.perimeter == pytest.approx(48.0, abs=1e-6)


def test_deep_well_with_a_hole_fails(tmp_path):
    path = _write(tmp_path, "tub", _ring("dnwell", ((0, 0), (10, 10)), ((4, 4), (6, 6))))
    with pytest.raises(ValueError, match="deep n-well on .* has a hole"):
        drawn_junctions(path, "tub")


def _tap(x):
    """A contacted p+ substrate tap of 1 um at x."""
    box = ((x, 0), (x + 1, 1))
    return [("tap", gdstk.rectangle(*box)), ("psdm", gdstk.rectangle(*box)), ("li", gdstk.rectangle(*box)),
            ("licon", gdstk.rectangle((x + 0.4, 0.4), (x + 0.57, 0.57)))]


def test_substrate_named_by_its_tap(tmp_path):
    path = _write(tmp_path, "tapped", [("nwell", gdstk.rectangle((0, 0), (5, 5)))] + _tap(20),
                  labels=[("B", "li_label", (20.5, 0.5))])
    (well,) = drawn_junctions(path, "tapped")
    print(well)
    assert (well.anode, well.area, well.perimeter) == ("B", pytest.approx(25.0), pytest.approx(20.0))


def test_substrate_taps_on_two_nets_fail(tmp_path):
    path = _write(tmp_path, "split", [("nwell", gdstk.rectangle((0, 0), (5, 5)))] + _tap(20) + _tap(30),
                  labels=[("B", "li_label", (20.5, 0.5)), ("SUB", "li_label", (30.5, 0.5))])
    with pytest.raises(ValueError, match=r"substrate taps on more than one net \(B, SUB\)"):
        drawn_junctions(path, "split")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("overhang, agrees", [(5.0, True), (5.91, True), (6.11, False), (4.09, True), (3.89, False)])
def test_tub_outline_sums_its_notes_in_either_order(order, overhang, agrees):
    tub = [Junction("cell", "tub", SUBSTRATE, "DNW", 100.0, 40.0)]
    notes = [_well("DNW", 95.0, 38.0, model="ps2dn"), _well("DNW", overhang, 2.0), _well("G", 50.0, 30.0),
             _well("DNW", 80.0, 36.0, model="pw2dn", anode="S")][::order]
    problems = compare_outlines(notes, tub)
    print(f"overhang {overhang} um2: {problems}")
    assert (problems == []) == agrees
    if not agrees:
        assert problems == [f"tub area on DNW: noted {95.0 + overhang:.6g} um2, drawn 100 um2"]


def test_tub_outline_without_notes_fails():
    tub = [Junction("cell", "tub", SUBSTRATE, "DNW", 100.0, 40.0)]
    assert compare_outlines([], tub) == ["tub area on DNW: noted 0 um2, drawn 100 um2",
                                         "tub perimeter on DNW: noted 0 um, drawn 40 um"]
