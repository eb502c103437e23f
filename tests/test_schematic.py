"""Schematic reader"""

import pytest

from garst.checks.schematic import SchematicError, logical_lines, parse_spice, read_spice

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
FET_LINE = f"XM0 D G S B {NFET} L=0.5 W=10"


def parse(text):
    print(text)
    return parse_spice(text, "cell.spice")


def refused(text, *words):
    with pytest.raises(SchematicError) as caught:
        parse(text)
    message = str(caught.value)
    print(f"refused: {message}")
    assert all(word in message for word in words), message
    return message


def cell(*lines, ports="D G S B"):
    return "\n".join([f".subckt cell {ports}", *lines, ".ends cell"]) + "\n"


def only_instance(text):
    instances = parse(text).subcircuit("cell").instances
    assert len(instances) == 1
    return instances[0]


# lines, comments and continuations

def test_continuation_lines_are_joined_under_the_first_line_number():
    text = f"* cell\n.subckt cell D G\n+ S B\nXM0 D G S B {NFET}\n+ L=0.5\n\n+ W=10\n.ends cell\n"
    schematic = parse(text)
    subcircuit = schematic.subcircuit("cell")
    instance = subcircuit.instances[0]
    print(f"ports {subcircuit.ports}, {instance.name} on line {instance.line} with {instance.parameters}")
    assert subcircuit.ports == ["D", "G", "S", "B"]
    assert instance.line == 4
    assert instance.parameters == {"l": "0.5", "w": "10"}


def test_continuation_with_no_line_before_it_fails():
    refused("* cell\n+ S B\n" + cell(FET_LINE), "cell.spice line 2", "continuation with no line before it")


def test_comments_are_dropped():
    text = ("* title\n"
            "$ whole-line note\n"
            ".subckt cell D G S B ; ports\n"
            f"XM0 D G S B {NFET} $ first finger\n"
            "* between a line and its continuation\n"
            "+ L=0.5 W=10 ; sizes\n"
            "   * indented comment\n"
            ".ends cell\n")
    instance = only_instance(text)
    print(f"{instance.name}: nodes {instance.nodes}, model {instance.model}, {instance.parameters}")
    assert instance.nodes == ["D", "G", "S", "B"]
    assert instance.model == NFET
    assert instance.parameters == {"l": "0.5", "w": "10"}


def test_comment_marks_inside_a_word_are_kept():
    lines = logical_lines("XM0 a$b c;d $ note\n", "cell.spice")
    print(lines)
    assert lines == [(1, "XM0 a$b c;d")]


def test_parameters_with_spaces_around_equals():
    instance = only_instance(cell(f"XM0 D G S B {NFET} L = 0.5 W= 10 m =2 nf  =  3"))
    fet = instance.fet()
    print(f"parameters {instance.parameters}, read as {fet}")
    assert instance.parameters == {"l": "0.5", "w": "10", "m": "2", "nf": "3"}
    assert (fet.length, fet.width, fet.copies, fet.fingers) == (0.5, 10.0, 2, 3)


# subcircuits

def test_subcircuit_without_ends_fails():
    refused(f".subckt cell D G S B\n{FET_LINE}\n", "line 1", ".subckt cell has no .ends")


def test_nested_subcircuit_fails():
    refused(f".subckt outer A\n.subckt inner B\n.ends inner\n.ends outer\n",
            "line 2", ".subckt opens inside .subckt outer")


def test_ends_without_subckt_fails():
    refused(cell(FET_LINE) + ".ends cell\n", "line 4", ".ends without .subckt")


def test_subckt_without_a_name_fails():
    refused(".subckt\n.ends\n", "line 1", ".subckt without a name")


def test_subcircuit_defined_twice_fails():
    refused(cell(FET_LINE) + ".SUBCKT CELL D\n.ends\n", "line 4", ".subckt CELL is defined twice")


def test_missing_subcircuit_is_named():
    schematic = parse(cell(FET_LINE))
    with pytest.raises(SchematicError, match="no .subckt other"):
        schematic.subcircuit("other")
    assert schematic.subcircuit("CELL").name == "cell"


def test_ports_stop_at_the_parameters():
    for header in (".subckt cell A B params: w=1 l = 2", ".subckt cell A B w=1"):
        schematic = parse(f"{header}\n.ends\n")
        print(f"{header!r}: ports {schematic.subcircuit('cell').ports}")
        assert schematic.subcircuit("cell").ports == ["A", "B"]


def test_directives_and_outside_elements_are_kept_for_the_checks():
    schematic = parse(".include nokit.spice\nR1 A B 1k\n" + cell("R2 D S 1k", FET_LINE) + ".end\n")
    directives = [(card.line, card.name) for card in schematic.directives]
    elements = [(card.line, card.name) for card in schematic.elements]
    print(f"directives {directives}, elements outside {elements}")
    assert directives == [(1, ".include"), (7, ".end")]
    assert elements == [(2, "R1")]
    assert [instance.name for instance in schematic.subcircuit("cell").instances] == ["XM0"]


def test_m_element_fails():
    refused(cell(f"M1 D G S B {NFET} L=0.5 W=10"), "line 2", "M1 is an M element")


def test_instance_named_twice_fails():
    refused(cell(FET_LINE, FET_LINE.replace("XM0", "xm0")), "line 3", "instance xm0 is named twice")


# instance lines

def test_parameter_cut_off_fails():
    refused(cell(f"XM0 D G S B {NFET} L=0.5 W="), "line 2", "instance XM0 has a parameter cut off (W=)")


def test_node_after_parameters_fails():
    refused(cell(f"XM0 D G S {NFET} L=0.5 W=10 B"), "line 2", "instance XM0 has 'B' after its parameters")


def test_instance_without_a_subcircuit_fails():
    refused(cell("XM0"), "line 2", "instance XM0 names no subcircuit")


@pytest.mark.parametrize("nodes, passes", [("D G S", False), ("D G S B", True), ("D G S B B2", False)])
def test_transistor_needs_four_nodes(nodes, passes):
    instance = only_instance(cell(f"XM0 {nodes} {NFET} L=0.5 W=10"))
    print(f"{len(instance.nodes)} nodes, {'passes' if passes else 'fails'}")
    if passes:
        assert instance.fet().gate == "G"
    else:
        with pytest.raises(SchematicError, match=f"has {len(instance.nodes)} nodes, not 4"):
            instance.fet()


@pytest.mark.parametrize("width, cause", [
    ("0.001", None),
    ("1e1", None),
    ("0", "not a finite positive number"),
    ("-0.5", "not a finite positive number"),
    ("1e999", "not a finite positive number"),
    ("0.5u", "not a plain number"),
    ("{w}", "not a plain number"),
])
def test_size_must_be_a_positive_plain_number(width, cause):
    instance = only_instance(cell(f"XM0 D G S B {NFET} L=0.5 W={width}"))
    print(f"W={width}: {cause or 'read'}")
    if cause is None:
        assert instance.fet().width == float(width)
    else:
        with pytest.raises(SchematicError, match=f"line 2: instance XM0 has W=.*, {cause}"):
            instance.fet()


def test_missing_size_fails():
    instance = only_instance(cell(f"XM0 D G S B {NFET} W=10"))
    with pytest.raises(SchematicError, match="line 2: instance XM0 has no L") as caught:
        instance.fet()
    print(caught.value)


@pytest.mark.parametrize("copies, read", [("0", None), ("1", 1), ("2.0", 2), ("2.5", None), ("x", None), ("1e999", None)])
def test_count_must_be_whole(copies, read):
    instance = only_instance(cell(f"{FET_LINE} m={copies}"))
    print(f"m={copies}: {read or 'refused'}")
    if read is None:
        with pytest.raises(SchematicError, match=f"has m={copies}, not a whole count"):
            instance.fet()
    else:
        assert instance.fet().copies == read
    assert only_instance(cell(FET_LINE)).fet().fingers == 1


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="schematic not found") as caught:
        read_spice(tmp_path / "absent.spice")
    print(caught.value)


@pytest.mark.parametrize("content", [b"\x89\xfe\xff.subckt cell\n.ends\n", b"\x00\x06\x00\x02\x00\x02\x02\x58"])
def test_file_that_is_not_text_fails(content, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(content)
    with pytest.raises(SchematicError, match=r"cannot be read \(not text\)") as caught:
        read_spice(path)
    print(caught.value)


def test_folder_in_place_of_a_file_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.mkdir()
    with pytest.raises(SchematicError, match="cannot be read") as caught:
        read_spice(path)
    print(caught.value)


def test_file_is_read_and_named_in_errors(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(cell(FET_LINE))
    assert read_spice(path).subcircuit("cell").instances[0].fet().width == 10.0
    path.write_text(cell(FET_LINE + " W="))
    with pytest.raises(SchematicError) as caught:
        read_spice(path)
    print(caught.value)
    assert str(caught.value).startswith(f"schematic {path} line 2: ")


# elements other than subcircuit calls

def test_diodes_and_bare_elements_are_kept_inside_a_subcircuit():
    subcircuit = parse(cell(FET_LINE, "Dtub S B sky130_fd_pr__model__parasitic__diode_pw2dn area=50 m=2",
                            "Rwire D n1 0.5", "Cwire n1 S 2f", "Lbond S B 1n", "Vsense G n2 0")).subcircuit("cell")
    found = {field: [(element.line, element.name) for element in getattr(subcircuit, field)]
             for field in ("diodes", "bare", "others")}
    print(found)
    assert [instance.name for instance in subcircuit.instances] == ["XM0"]
    assert found == {"diodes": [(3, "Dtub")], "bare": [(4, "Rwire"), (5, "Cwire"), (6, "Lbond")],
                     "others": [(7, "Vsense")]}
    assert subcircuit.diodes[0].diode() == ("S", "B", "sky130_fd_pr__model__parasitic__diode_pw2dn", 2)


@pytest.mark.parametrize("line, cause", [
    ("D1 A", "needs two nodes and a model"),
    ("D1 A K area=2", "before its parameters"),
    ("D1 A K dmod area=", "parameter cut off"),
    ("D1 A K dmod m=1.5", "not a whole count"),
])
def test_garbled_diode_fails_when_read_and_not_before(line, cause):
    diode = parse(cell(FET_LINE, line)).subcircuit("cell").diodes[0]
    with pytest.raises(SchematicError, match=f"line 3: diode D1 .*{cause}") as caught:
        diode.diode()
    print(caught.value)


def test_layout_checks_see_the_same_cell_with_diodes_and_parasitics(tmp_path):
    from garst.checks import gate_straps, isolation

    plain = tmp_path / "plain.spice"
    plain.write_text(cell(FET_LINE.replace(" B ", " S "), ports="D G S"))
    added = tmp_path / "added.spice"
    added.write_text(cell(FET_LINE.replace(" B ", " S "), "Dtub S D sky130_fd_pr__model__parasitic__diode_pw2dn",
                          "Rwire D n1 0.5", "Cwire n1 S 2f", ports="D G S"))
    for check in (isolation.read_schematic, gate_straps.read_schematic):
        before, after = check(plain, "cell"), check(added, "cell")
        print(f"{check.__module__}: {before} and {after}")
        assert before == after


def test_directive_words_are_kept():
    schematic = parse(".global vdd_board nokit\n" + cell(FET_LINE))
    card = schematic.directives[0]
    print(card)
    assert (card.name, card.words) == (".global", ["vdd_board", "nokit"])
