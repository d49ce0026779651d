"""SPICE subcircuit parser."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

QUOTES = "'\""
NOT_IN_NAMES = "'\"{}="


class SpiceError(ValueError):
    """A SPICE text that cannot be read, located by source and line."""

    def __init__(self, source: str, line: int, message: str):
        super().__init__(f"{source}:{line}: {message}")
        self.source = source
        self.line = line


@dataclass
class Instance:
    """An X or M element; params maps each name to its value text as written."""

    name: str
    kind: str
    nets: list[str]
    cell: str
    params: dict[str, str]
    line: int
    source: str = "<text>"

    @property
    def where(self) -> str:
        """The source and line, as an error message starts."""
        return f"{self.source}:{self.line}"


@dataclass
class Subcircuit:
    """A .subckt definition; params maps each name to its default value text."""

    name: str
    ports: list[str]
    params: dict[str, str]
    instances: list[Instance]
    line: int

    def nets(self) -> list[str]:
        """The ports, then every other net in order of first use."""
        order = dict.fromkeys(self.ports)
        for instance in self.instances:
            order.update(dict.fromkeys(instance.nets))
        return list(order)


@dataclass
class Library:
    """The subcircuits of one source, by name in file order."""

    source: str
    subcircuits: dict[str, Subcircuit]


def _tokens(body: str, source: str, line: int, physical: int) -> list[str]:
    """Split one physical line into tokens, keeping quoted and braced text whole."""
    where = f" in continuation line {physical}" if physical != line else ""
    tokens = []
    token = ""
    closer = ""
    depth = 0
    for index, char in enumerate(body):
        # Copy quoted text
        if closer:
            token += char
            if char == closer:
                closer = ""

        # Copy braced text
        elif depth:
            token += char
            depth += {"{": 1, "}": -1}.get(char, 0)

        # End the token at whitespace
        elif char.isspace():
            if token:
                tokens.append(token)
            token = ""

        # Stop at an inline comment
        elif char in "$;" and (index == 0 or body[index - 1].isspace()):
            break

        # Refuse a stray closing brace
        elif char == "}":
            raise SpiceError(source, line, f"closing brace without an opening brace{where}")

        # Copy the character, opening quotes
        else:
            token += char
            if char in QUOTES:
                closer = char
            elif char == "{":
                depth = 1

    # Refuse unclosed quotes and braces
    if closer:
        raise SpiceError(source, line, f"quote {closer} is not closed{where}")
    if depth:
        raise SpiceError(source, line, f"brace {{ is not closed{where}")
    if token:
        tokens.append(token)
    return tokens


def _statements(text: str, source: str):
    """Yield (line, tokens) for each statement, with its continuation lines joined."""
    pending = None
    for physical, raw in enumerate(text.split("\n"), start=1):
        body = raw.lstrip()

        # Skip blank and comment lines
        if not body or body[0] in "*$;":
            continue

        # Join a continuation line
        # Join it to the last statement read, across any comment or blank lines,
        # as ngspice does.
        if body[0] == "+":
            if pending is None:
                raise SpiceError(source, physical, "continuation line has no statement before it")
            pending[1].extend(_tokens(body[1:], source, pending[0], physical))
            continue

        # Start a new statement
        if pending is not None:
            yield pending
        pending = (physical, _tokens(body, source, physical, physical))

    # Yield the last statement
    if pending is not None:
        yield pending


def _is_name(token: str) -> bool:
    return not any(char in NOT_IN_NAMES for char in token)


def _split(tokens: list[str], source: str, line: int, owner: str):
    """Separate the names before the parameters from the parameters."""
    names = []
    params = {}
    for token in tokens:
        # Read a name=value parameter
        if "=" in token:
            name, _, value = token.partition("=")
            if not name:
                raise SpiceError(source, line, f"{owner}: parameter {token} has no name; "
                                 f"write name=value with no space around =")
            if not value:
                raise SpiceError(source, line, f"{owner}: parameter {token} has no value; "
                                 f"write name=value with no space around =")
            if not _is_name(name):
                raise SpiceError(source, line, f"{owner}: parameter name {name} "
                                 f"holds a quote or brace")
            if name in params:
                raise SpiceError(source, line, f"{owner}: parameter {name} is given twice")
            params[name] = value
            continue

        # Refuse a name after parameters
        if params:
            raise SpiceError(source, line, f"{owner}: {token} follows a parameter; "
                             f"names must come before the parameters")

        # Refuse the params: keyword
        # Refuse it rather than read it as a net, since ngspice takes it as the start
        # of the parameters.
        if token.lower() == "params:":
            raise SpiceError(source, line, f"{owner}: the params: keyword is not read; "
                             f"write name=value parameters after the names")

        # Read a positional name
        if not _is_name(token):
            raise SpiceError(source, line, f"{owner}: {token} holds a quote or brace, "
                             f"which belong only in parameter values")
        names.append(token)
    return names, params


def _instance(tokens: list[str], source: str, line: int) -> Instance:
    """Read an X or M element line."""
    name = tokens[0]
    kind = name[0].upper()

    # Refuse any other element
    if kind not in "XM":
        raise SpiceError(source, line, f"{name} is not an X or M instance, "
                         f"the only elements this parser reads")
    if not _is_name(name):
        raise SpiceError(source, line, f"{name} is not an instance name")

    # Split names from parameters
    names, params = _split(tokens[1:], source, line, name)

    # Count the element's names
    if kind == "M" and len(names) != 5:
        raise SpiceError(source, line, f"{name} needs four nets (d g s b) and a model, "
                         f"but has {len(names)} names: {' '.join(names) or 'none'}")
    if kind == "X" and not names:
        raise SpiceError(source, line, f"{name} has no cell name")
    return Instance(name, kind, names[:-1], names[-1], params, line, source)


def _open(tokens: list[str], source: str, line: int) -> Subcircuit:
    """Read a .subckt line."""
    # Read the subcircuit name
    if len(tokens) < 2 or "=" in tokens[1]:
        raise SpiceError(source, line, ".subckt has no subcircuit name")
    name = tokens[1]
    if not _is_name(name):
        raise SpiceError(source, line, f".subckt name {name} holds a quote or brace")

    # Split ports from parameters
    ports, params = _split(tokens[2:], source, line, f".subckt {name}")

    # Refuse a repeated port
    seen = set()
    for port in ports:
        if port in seen:
            raise SpiceError(source, line, f".subckt {name}: port {port} is listed twice")
        seen.add(port)
    return Subcircuit(name, ports, params, [], line)


def parse_spice(text: str, source: str = "<text>", known_cells=()) -> Library:
    """Read the subcircuits of a SPICE text, or raise SpiceError."""
    subcircuits = {}
    current = None
    end_line = None
    for line, tokens in _statements(text, source):
        head = tokens[0]
        directive = head.lower()

        # Refuse anything after .end
        if end_line is not None:
            raise SpiceError(source, line, f"{head} follows .end on line {end_line}")

        # Open a subcircuit
        if directive == ".subckt":
            if current is not None:
                raise SpiceError(source, line, f".subckt inside subcircuit {current.name}, "
                                 f"which opened on line {current.line} and has no .ends")
            subcircuit = _open(tokens, source, line)
            if subcircuit.name in subcircuits:
                first = subcircuits[subcircuit.name].line
                raise SpiceError(source, line, f"subcircuit {subcircuit.name} is defined twice, "
                                 f"first on line {first}")
            subcircuits[subcircuit.name] = subcircuit
            current = subcircuit

        # Close the open subcircuit
        elif directive == ".ends":
            if current is None:
                raise SpiceError(source, line, ".ends with no open subcircuit")
            if len(tokens) > 2:
                raise SpiceError(source, line, f".ends takes one name, not {' '.join(tokens[1:])}")
            if len(tokens) == 2 and tokens[1] != current.name:
                raise SpiceError(source, line, f".ends {tokens[1]} does not close subcircuit "
                                 f"{current.name}, which opened on line {current.line}")
            current = None

        # Mark the text's end
        elif directive == ".end":
            if current is not None:
                raise SpiceError(source, line, f".end inside subcircuit {current.name}, "
                                 f"which opened on line {current.line} and has no .ends")
            if len(tokens) > 1:
                raise SpiceError(source, line, f".end takes nothing after it, "
                                 f"not {' '.join(tokens[1:])}")
            end_line = line

        # Refuse every other directive
        elif head.startswith("."):
            raise SpiceError(source, line, f"directive {head} is not read by this parser")

        # Add an instance
        else:
            if current is None:
                raise SpiceError(source, line, f"{head} lies outside any subcircuit")
            instance = _instance(tokens, source, line)
            for other in current.instances:
                if other.name == instance.name:
                    raise SpiceError(source, line, f"instance {instance.name} is repeated in "
                                     f"subcircuit {current.name}, first on line {other.line}")
            current.instances.append(instance)

    # Refuse a subcircuit left open
    if current is not None:
        raise SpiceError(source, current.line, f"subcircuit {current.name} has no .ends")

    # Check each X instance's cell and net count
    known = set(subcircuits) | set(known_cells)
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            if instance.kind == "X" and instance.cell not in known:
                raise SpiceError(source, instance.line, f"{instance.name} uses unknown subcircuit "
                                 f"{instance.cell}, which is neither defined here nor a known cell")
            defined = subcircuits.get(instance.cell) if instance.kind == "X" else None
            if defined is not None and len(instance.nets) != len(defined.ports):
                raise SpiceError(source, instance.line, f"{instance.name} gives {len(instance.nets)} nets to "
                                 f"{instance.cell}, which has {len(defined.ports)} ports")
    return Library(source, subcircuits)


def read_spice(path, known_cells=()) -> Library:
    """Read the subcircuits of a SPICE file, or raise SpiceError."""
    # Read the whole file
    # Report line 0 when the file cannot be read, since no line of it was read.
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(str(path), 0, f"cannot read the file: {error}") from None
    return parse_spice(text, str(path), known_cells)
