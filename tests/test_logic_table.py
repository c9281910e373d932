import ast
import functools
import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import ctrl_table  # noqa: E402

NETLIST = ROOT / "spice" / "ldo_test_ctrl.spice"
DECK = ROOT / "benches" / "testblk.sp"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vin", "VPWR": "vin"}


class ParseError(Exception):
    pass


def kit_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        pytest.fail(f"missing kit file {path}")
    return path


def spice_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParseError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# NETLIST OF KIT CELLS
def parse_netlist(text, name):
    """Return (ports, [(instance, nets, cell)]) of one subcircuit holding only instances."""
    ports, instances, inside = None, [], False
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and not inside and len(words) >= 2 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif keyword.startswith("x") and inside and len(words) >= 3 and "=" not in line:
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            raise ParseError(f"unparsed line: {line!r}")
    if ports is None or inside:
        raise ParseError(f"no complete subcircuit {name}")
    return ports, instances


def kit_pin_orders(text, cells):
    orders = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] in cells:
            orders[words[1]] = words[2:]
    missing = sorted(set(cells) - set(orders))
    if missing:
        raise ParseError(f"cells not in the kit's netlist: {', '.join(missing)}")
    return orders


# LIBERTY FUNCTIONS
def group_end(text, opening):
    """Index of the brace that closes the one at text[opening]."""
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index
    raise ParseError("unclosed Liberty group")


def liberty_cell(text, cell):
    """Return {pin: function or None} of one cell's signal pins."""
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ParseError(f"cell {cell} not in the Liberty file")
    body = text[start:group_end(text, text.index("{", start))]

    pins = {}
    for match in re.finditer(r'\n\s*pin \("(\w+)"\) \{', body):
        block = body[match.end():group_end(body, match.end() - 1)]
        direction = re.search(r"direction : \"?(\w+)\"?;", block)
        function = re.search(r'function : "([^"]*)";', block)
        if direction is None:
            raise ParseError(f"{cell}/{match.group(1)} has no direction")
        pins[match.group(1)] = function.group(1) if direction.group(1) == "output" and function else None
    if not any(pins.values()):
        raise ParseError(f"{cell} has no output with a function")
    return pins


def parse_function(expression, pins):
    """Parse a Liberty function into a callable of {pin: 0 or 1}, with OpenSTA's precedence."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            inner = primary()
            node = lambda levels: 1 - inner(levels)
        elif token == "(":
            node = either()
            if peek() != ")":
                raise ParseError(f"unbalanced parenthesis in {expression!r}")
            take()
        elif token in ("0", "1"):
            node = lambda levels, value=int(token): value
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in pins:
                raise ParseError(f"unknown pin {token} in {expression!r}")
            node = lambda levels, pin=token: levels[pin]
        else:
            raise ParseError(f"unexpected {token!r} in {expression!r}")
        while peek() == "'":
            take()
            node = lambda levels, inner=node: 1 - inner(levels)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            left, right = node, primary()
            node = lambda levels, left=left, right=right: left(levels) ^ right(levels)
        return node

    def both():
        node = exclusive()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")", "^", "'")):
            if peek() in ("&", "*"):
                take()
            left, right = node, exclusive()
            node = lambda levels, left=left, right=right: left(levels) & right(levels)
        return node

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            left, right = node, both()
            node = lambda levels, left=left, right=right: left(levels) | right(levels)
        return node

    result = either()
    if peek() is not None:
        raise ParseError(f"unparsed {tokens[position:]} in {expression!r}")
    return result


class KitLogic:
    """The kit cells of one netlist, each evaluated by its Liberty function."""

    def __init__(self, netlist_text, name, kit_spice_text, liberty_text):
        self.ports, self.instances = parse_netlist(netlist_text, name)
        cells = {cell for _, _, cell in self.instances}
        orders = kit_pin_orders(kit_spice_text, cells)
        self.gates = []
        for instance, nets, cell in self.instances:
            order = orders[cell]
            if len(nets) != len(order):
                raise ParseError(f"{instance}: {len(nets)} nets for the {len(order)} pins of {cell}")
            pins = liberty_cell(liberty_text, cell)
            connections = dict(zip(order, nets))
            for pin, net in connections.items():
                if pin in pins:
                    continue
                if pin not in SUPPLIES:
                    raise ParseError(f"{instance}: unknown pin {pin} of {cell}")
                if net != SUPPLIES[pin]:
                    raise ParseError(f"{instance}: {pin} on {net}, not {SUPPLIES[pin]}")
            for pin in pins:
                if pin not in connections:
                    raise ParseError(f"{instance}: Liberty pin {pin} of {cell} is not in the kit's netlist")
            inputs = [pin for pin, function in pins.items() if function is None]
            for pin, function in pins.items():
                if function is not None:
                    self.gates.append((instance, connections[pin], parse_function(function, inputs),
                                       {pin: connections[pin] for pin in inputs}))

    def evaluate(self, levels):
        nets = dict(levels)
        pending = list(self.gates)
        while pending:
            ready = [gate for gate in pending if all(net in nets for net in gate[3].values())]
            if not ready:
                raise ParseError(f"undriven or looped nets at {', '.join(gate[0] for gate in pending)}")
            for instance, output, function, inputs in ready:
                if output in nets:
                    raise ParseError(f"{instance} drives {output}, which is already driven")
                nets[output] = function({pin: nets[net] for pin, net in inputs.items()})
                pending.remove((instance, output, function, inputs))
        return nets


@functools.lru_cache(maxsize=None)
def kit_texts():
    liberty = kit_file("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    spice = kit_file("spice", "sky130_fd_sc_hd.spice").read_text()
    return spice, liberty


def table_mismatches(logic, table):
    mismatches = []
    for code, want in table.items():
        levels = {name: (code >> (4 - index)) & 1 for index, name in enumerate(ctrl_table.INPUTS)}
        nets = logic.evaluate({**levels, "vin": 1, "vss": 0})
        for name in ctrl_table.OUTPUTS:
            if nets.get(name) != want[name]:
                mismatches.append((code, name, nets.get(name), want[name]))
    return mismatches


def project_table():
    return ctrl_table.read_table(ROOT / ctrl_table.TABLE)


def test_kit_cell_netlist_matches_table():
    spice, liberty = kit_texts()
    logic = KitLogic(NETLIST.read_text(), "ldo_test_ctrl", spice, liberty)
    assert set(ctrl_table.INPUTS + ctrl_table.OUTPUTS) <= set(logic.ports)
    assert table_mismatches(logic, project_table()) == []


def test_known_answer_of_one_cell():
    spice, liberty = kit_texts()
    netlist = ".subckt one a b c vin vss y\nx1 a b c vss vss vin vin y sky130_fd_sc_hd__and3b_1\n.ends\n"
    logic = KitLogic(netlist, "one", spice, liberty)
    answers = [logic.evaluate({"a": a, "b": b, "c": c, "vin": 1, "vss": 0})["y"]
               for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert answers == [0, 0, 0, 1, 0, 0, 0, 0]


def test_swapped_pins_are_caught():
    spice, liberty = kit_texts()
    text = NETLIST.read_text().replace("xsel tm_out tm_fb bias_ok", "xsel tm_fb tm_out bias_ok")
    assert text != NETLIST.read_text()
    logic = KitLogic(text, "ldo_test_ctrl", spice, liberty)
    wrong = table_mismatches(logic, project_table())
    assert {name for _, name, _, _ in wrong} >= {"fb_sel", "fb_tap"}


def test_supply_on_the_wrong_rail_fails():
    spice, liberty = kit_texts()
    text = NETLIST.read_text().replace("xload tm_load bias_ok vss vss vin vin", "xload tm_load bias_ok vss vss vss vin")
    with pytest.raises(ParseError, match="VPB"):
        KitLogic(text, "ldo_test_ctrl", spice, liberty)


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nocell_1"), "not in the kit"),
    (("xload tm_load bias_ok vss", "xload tm_load vss"), "nets for the"),
    (("* LOAD ENABLE", "rload tm_load vss 1k"), "unparsed line"),
    ((".ends ldo_test_ctrl", ""), "no complete subcircuit"),
])
def test_broken_netlist_fails(change, message):
    spice, liberty = kit_texts()
    text = NETLIST.read_text().replace(*change)
    with pytest.raises(ParseError, match=message):
        KitLogic(text, "ldo_test_ctrl", spice, liberty)


def test_unknown_kit_pin_fails():
    _, liberty = kit_texts()
    spice = ".subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VSUB VPWR X\n.ends\n"
    netlist = ".subckt one a b vin vss y\nx1 a b vss vss vin vss vin y sky130_fd_sc_hd__and2_1\n.ends\n"
    with pytest.raises(ParseError, match="unknown pin VSUB"):
        KitLogic(netlist, "one", spice, liberty)


def test_function_parser_known_answers():
    pins = ["A", "B", "C"]
    cases = {
        "A&B | C": lambda a, b, c: (a & b) | c,
        "!(A+B)*C": lambda a, b, c: (1 - (a | b)) & c,
        "A' B": lambda a, b, c: (1 - a) & b,
        "A^B&C": lambda a, b, c: (a ^ b) & c,
    }
    for expression, reference in cases.items():
        function = parse_function(expression, pins)
        for a in (0, 1):
            for b in (0, 1):
                for c in (0, 1):
                    assert function({"A": a, "B": b, "C": c}) == reference(a, b, c), expression


@pytest.mark.parametrize("expression, message", [
    ("(A&B", "unbalanced"),
    ("A&&B", "unexpected"),
    ("A&D", "unknown pin D"),
    ("A)", "unparsed"),
    ("", "unexpected"),
])
def test_garbled_function_fails(expression, message):
    with pytest.raises(ParseError, match=message):
        parse_function(expression, ["A", "B"])


def test_cell_missing_from_liberty_fails():
    _, liberty = kit_texts()
    with pytest.raises(ParseError, match="not in the Liberty"):
        liberty_cell(liberty, "sky130_fd_sc_hd__nocell_1")


# TABLE OF THE TESTBLK DECK
def deck_value(expression, values, strings):
    """Evaluate one ngspice expression of numbers, names, + - * / and floor."""
    text = re.sub(r"\$&(\w+)", lambda match: repr(values[match.group(1)]), expression)
    text = re.sub(r"\$(\w+)", lambda match: strings[match.group(1)], text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp):
            operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                          ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
            if type(node.op) in operations:
                return operations[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "floor"
                and len(node.args) == 1 and not node.keywords):
            return math.floor(walk(node.args[0]))
        raise ParseError(f"can't evaluate {expression!r}")

    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except (SyntaxError, KeyError) as error:
        raise ParseError(f"can't evaluate {expression!r}: {error}")


def deck_table(deck_text, ctrl_ports):
    """Run the deck's mode-table loop with logic levels of 0 and 1 and return {code: {output: want}}."""
    lines = [line.strip() for line in deck_text.splitlines()]
    sources, ports = {}, None
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0].lower().startswith("v"):
            sources[words[0].lower()] = words[1]
        if words and words[0].lower() == "xctrl":
            ports = dict(zip(words[1:-1], ctrl_ports))
    if ports is None:
        raise ParseError("no xctrl instance of the logic in the deck")
    start = next(index for index, line in enumerate(lines) if line.startswith("foreach code "))
    codes = [int(word) for word in lines[start].split()[2:]]
    end = next(index for index in range(start, len(lines)) if lines[index] == "end")
    body = lines[start + 1:end]
    stop = body.index("op")

    wants, measured = {}, {}
    for line in body[stop + 1:]:
        match = re.fullmatch(r"let wants\[(\d)\] = \$(\w+)", line)
        if match:
            wants[int(match.group(1))] = match.group(2)
        match = re.fullmatch(r"let levels\[(\d)\] = v\((\w+)\)", line)
        if match:
            measured[int(match.group(1))] = ports[match.group(2)]
    if sorted(wants) != list(range(5)) or sorted(measured) != list(range(5)):
        raise ParseError("the deck does not compare five outputs")

    table = {}
    for code in codes:
        values, strings = {}, {"code": str(code), "high": "1"}
        driven = {}
        for line in body[:stop]:
            if not line or line.startswith("*"):
                continue
            let = re.fullmatch(r"let (\w+) = (.+)", line)
            assign = re.fullmatch(r'set (\w+) = "\$&(\w+)"', line)
            alter = re.fullmatch(r"alter (\w+) dc = \$&(\w+)", line)
            if let:
                values[let.group(1)] = deck_value(let.group(2), values, strings)
            elif assign:
                strings[assign.group(1)] = repr(values[assign.group(2)])
            elif alter:
                driven[ports[sources[alter.group(1).lower()]]] = values[alter.group(2)]
            else:
                raise ParseError(f"unparsed deck line: {line!r}")
        if ctrl_table.code_of(driven) != code:
            raise ParseError(f"code {code} drives {driven}")
        table[code] = {measured[index]: float(strings[wants[index]]) for index in range(5)}
    return table


def ctrl_ports():
    ports, _ = parse_netlist(NETLIST.read_text(), "ldo_test_ctrl")
    return ports


def test_deck_table_matches_typed_table():
    assert deck_table(DECK.read_text(), ctrl_ports()) == project_table()


def test_deck_with_a_swapped_want_differs():
    text = DECK.read_text().replace("let wants[0] = $wantsel", "let wants[0] = $wantfb")
    assert text != DECK.read_text()
    assert deck_table(text, ctrl_ports()) != project_table()


def test_deck_with_a_garbled_line_fails():
    text = DECK.read_text().replace("let want = bload * bbias", "let want = bload ** bbias")
    with pytest.raises(ParseError):
        deck_table(text, ctrl_ports())


def test_deck_value_known_answers():
    assert deck_value("floor($code / 8) - 2 * floor($code / 16)", {}, {"code": "27"}) == 1
    assert deck_value("bfb * (1 - $wantfb)", {"bfb": 1}, {"wantfb": "0"}) == 1
    with pytest.raises(ParseError):
        deck_value("exp(1)", {}, {})
