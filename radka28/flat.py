"""Flat SPICE circuit with parameters"""

import math
import re
from dataclasses import dataclass, field

from radka28 import netlist
from radka28.netlist import NetlistError, cards

GROUND = "0"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "exp": math.exp,
             "log": math.log, "ln": math.log, "log10": math.log10, "abs": abs, "min": min,
             "max": max, "pow": pow, "pi": math.pi}

# Elements that a linear RF circuit keeps, and those it takes as open or shorted
PASSIVE = {"r", "c", "l"}
SHORTED = {"v"}
OPEN = {"i"}


@dataclass
class Element:
    """One element of the flat circuit; kind is r, c, l, k, v or a kit device's model."""

    kind: str
    name: str
    nodes: tuple
    value: float = 0.0
    parameters: dict = field(default_factory=dict)


def evaluate(text, scope):
    """A SPICE number or expression in the parameters of scope."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    expression = NUMBER.sub(lambda match: f"({match.group(1)}*"
                            f"{SUFFIXES.get((match.group(2) or '').lower(), 1.0)!r})",
                            text.lower()).replace("^", "**")
    try:
        value = eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **scope})
    except Exception as error:
        raise NetlistError(f"cannot evaluate {text!r}: {error}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetlistError(f"{text!r} gives {value!r}, not a number")
    return float(value)


def assignments(tokens):
    """name=value pairs of a card's tail, with spaces around '=' allowed."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    pairs = {}
    for token in re.findall(r"\S+=(?:\{[^}]*\}|'[^']*'|\S+)", joined):
        name, value = token.split("=", 1)
        pairs[name.lower()] = value
    return pairs


def split_card(card):
    """Positional tokens and the name=value tail of a card; braces stay whole."""
    card = re.sub(r"\s*=\s*", "=", card)
    tokens = re.findall(r"\{[^}]*\}|'[^']*'|[^\s(]+\([^)]*\)|\S+", card)
    positional = []
    for token in tokens:
        if "=" in token and token[0] not in "{'":
            break
        positional.append(token)
    return positional, tokens[len(positional):]


def subcircuits(texts):
    """Subcircuits of several texts by lower-case name; the first definition wins."""
    found = {}
    for text in texts:
        for name, cell in netlist.subcircuits(text).items():
            found.setdefault(name, cell)
    return found


def top_cards(text):
    """The cards of a text outside every subcircuit and control block."""
    result, depth, control = [], 0, False
    for card in cards(text):
        keyword = card.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and not control:
            result.append(card)
    return result


class Flattener:
    """Expands a deck's top-level cards through its subcircuits into elements.

    A node inside a subcircuit is named by its instance path, as ngspice
    names it (xdut.xcore.x129 for a device, xdut.base1 for a net).
    """

    def __init__(self, cells, kit_models):
        self.cells = cells
        self.kit_models = {name.lower() for name in kit_models}
        self.elements = []

    def expand(self, body, path, nets, scope):
        scope = dict(scope)
        local = [card for card in body if card.split()[0].lower() == ".param"]
        for card in local:
            for name, value in assignments(card.split()[1:]).items():
                scope[name] = evaluate(value, scope)

        def node(name):
            name = name.lower()
            if name == GROUND:
                return GROUND
            return nets.get(name, f"{path}.{name}" if path else name)

        def qualified(name):
            return f"{path}.{name.lower()}" if path else name.lower()

        for card in body:
            letter = card[0].lower()
            if card.startswith("."):
                if card.split()[0].lower() in (".param", ".end", ".options", ".option",
                                               ".temp", ".include", ".lib", ".global",
                                               ".csparam", ".model"):
                    continue
                raise NetlistError(f"{card.split()[0]} is not read into the model")
            positional, tail = split_card(card)
            if letter == "x":
                self.instance(positional, tail, path, node, scope)
            elif letter in PASSIVE:
                if len(positional) < 3:
                    raise NetlistError(f"{positional[0]} has too few fields: {card!r}")
                extra = assignments(tail)
                text = positional[3] if len(positional) > 3 else extra.get(letter)
                if text is None:
                    raise NetlistError(f"{positional[0]} has no value: {card!r}")
                self.elements.append(Element(letter, qualified(positional[0]),
                                             (node(positional[1]), node(positional[2])),
                                             evaluate(text, scope),
                                             {key: value for key, value in extra.items()}))
            elif letter == "k":
                if len(positional) < 4:
                    raise NetlistError(f"coupling with too few fields: {card!r}")
                self.elements.append(Element("k", qualified(positional[0]),
                                             (qualified(positional[1]), qualified(positional[2])),
                                             evaluate(positional[3], scope)))
            elif letter in SHORTED or letter in OPEN:
                self.elements.append(Element(letter, qualified(positional[0]),
                                             (node(positional[1]), node(positional[2]))))
            else:
                raise NetlistError(f"element {positional[0]} of kind {letter} is not read "
                                   f"into the model")

    def instance(self, positional, tail, path, node, scope):
        name, model = positional[0].lower(), positional[-1].lower()
        nodes = tuple(node(token) for token in positional[1:-1])
        given = {key: value for key, value in assignments(tail).items()}
        full = f"{path}.{name}" if path else name
        cell = self.cells.get(model)
        if cell is None:
            if model not in self.kit_models:
                raise NetlistError(f"{full}: {model} is neither a subcircuit nor a kit device "
                                   f"that the model knows")
            values = {}
            for key, value in given.items():
                try:
                    values[key] = evaluate(value, scope)
                except NetlistError:
                    values[key] = value
            self.elements.append(Element(model, full, nodes, 0.0, values))
            return
        if len(cell.ports) != len(nodes):
            raise NetlistError(f"{full} gives {cell.name} {len(nodes)} nets for "
                               f"{len(cell.ports)} ports")
        inner = {key: evaluate(value, scope)
                 for key, value in assignments(cell.parameters).items()}
        for key, value in given.items():
            inner[key] = evaluate(value, scope)
        global_scope = {key: value for key, value in scope.items() if key in self.globals}
        self.expand(cell.body, full,
                    {port.lower(): net for port, net in zip(cell.ports, nodes)},
                    {**global_scope, **inner})

    def run(self, top, parameters):
        self.globals = dict(parameters)
        scope = dict(parameters)
        for card in top:
            if card.split()[0].lower() == ".param":
                for name, value in assignments(card.split()[1:]).items():
                    scope[name] = evaluate(value, scope)
        self.globals = dict(scope)
        self.expand(top, "", {}, scope)
        return self.elements


def flatten(top_text, library_texts, parameters, kit_models):
    """Elements of a deck: top_text's own cards, expanded through the subcircuits of
    library_texts (the first definition of a name wins), with global parameters."""
    cells = subcircuits([top_text, *library_texts])
    return Flattener(cells, kit_models).run(top_cards(top_text),
                                            {key.lower(): value for key, value in
                                             parameters.items()})
