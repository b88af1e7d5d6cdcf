"""A reader for the Liberty the timing model writer produces: groups, simple and complex
attributes, enough to take each pin's capacitance and its timing arcs' tables back out."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from odemux.errors import ParameterError

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def all(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def value(self, name: str) -> str:
        if name not in self.attrs:
            raise ParameterError(f"Liberty {self.kind}({', '.join(self.args)}): no attribute {name!r}")
        return self.attrs[name][0]

    def numbers(self, name: str) -> list[float]:
        """A complex attribute's numbers: values("0.1,0.2") or index_1("...")."""
        return [float(x) for part in self.attrs.get(name, []) for x in part.split(",") if x.strip()]


def parse(text: str) -> Group:
    """The top `library (...) { ... }` group of a Liberty text (comments removed)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    return _group(tokens, 0)[0]


def _unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def _group(tokens: list[str], i: int) -> tuple[Group, int]:
    kind = tokens[i]
    args, i = _args(tokens, i + 1)
    if tokens[i] != "{":
        raise ParameterError(f"Liberty: '{{' expected after {kind}(...)")
    group = Group(kind, args)
    i += 1
    while tokens[i] != "}":
        name = tokens[i]
        if tokens[i + 1] == ":":
            j = i + 2
            words = []
            while tokens[j] not in (";", "}") and not (tokens[j + 1:j + 2] == [":"] and words):
                words.append(_unquote(tokens[j]))
                j += 1
            group.attrs[name] = [" ".join(words)]
            i = j + 1 if tokens[j] == ";" else j
        elif tokens[i + 1] == "(":
            args, j = _args(tokens, i + 1)
            if tokens[j] == "{":
                child, i = _group(tokens, i)
                group.groups.append(child)
            else:
                group.attrs[name] = args
                i = j + 1 if tokens[j] == ";" else j
        else:
            raise ParameterError(f"Liberty: unexpected {tokens[i + 1]!r} after {name!r}")
    return group, i + 1


def _args(tokens: list[str], i: int) -> tuple[list[str], int]:
    """The arguments of `( a, "b" )` at tokens[i]; returns them and the index after ')'."""
    if tokens[i] != "(":
        raise ParameterError(f"Liberty: '(' expected, got {tokens[i]!r}")
    args, i = [], i + 1
    while tokens[i] != ")":
        if tokens[i] != ",":
            args.append(_unquote(tokens[i]))
        i += 1
    return args, i + 1


def pins(library: Group, cell: str) -> dict[str, Group]:
    """Every pin group of `cell`, bus members included, by name."""
    found = [c for c in library.all("cell") if c.args == [cell]]
    if not found:
        raise ParameterError(f"Liberty: no cell {cell!r}")
    out = {}
    for g in found[0].groups:
        members = [g] if g.kind == "pin" else g.all("pin") if g.kind == "bus" else []
        out.update({p.args[0]: p for p in members})
    return out


def arc(pin: Group, timing_type: str, related: str | None = None) -> Group:
    """The pin's timing group of `timing_type` (and related pin)."""
    for g in pin.all("timing"):
        if g.attrs.get("timing_type", [""])[0] == timing_type and (related is None or g.attrs.get("related_pin", [""])[0] == related):
            return g
    raise ParameterError(f"Liberty pin {pin.args[0]}: no timing arc {timing_type!r}")


def table(timing: Group, kind: str) -> tuple[list[float], list[float]]:
    """(index_1, values) of a one-dimensional table, or ([], [value]) of a scalar one."""
    groups = timing.all(kind)
    if not groups:
        raise ParameterError(f"Liberty timing arc: no {kind!r} table")
    return groups[0].numbers("index_1"), groups[0].numbers("values")
