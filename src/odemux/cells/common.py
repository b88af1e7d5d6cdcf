"""Checks, parameter files and netlist cards shared by every cell."""

from __future__ import annotations

import dataclasses
import math
import numbers
import typing
from dataclasses import dataclass

from odemux.errors import ParameterError
from odemux.kit import CapacitorLimits, DeviceLimits, ResistorLimits


def on_grid(value_um: float, grid_um: float) -> bool:
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def is_real(value: object) -> bool:
    """A finite number; booleans are not sizes."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def default_kit_name() -> str:
    """The kit the checkout's spec names (spec/odemux.yaml `kit`)."""
    from odemux.spec import current

    return current().kit_name


def check_cell_name(name: object) -> None:
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"name = {name!r}: a cell name must be a plain identifier (letters, digits, _; not starting with a digit)")


def bind_kit(cell) -> None:
    """A frozen cell dataclass's __post_init__: check its name and kit name, attach its kit (the
    `kit` field), then its own validate()."""
    from odemux.kit import get_kit

    check_cell_name(cell.name)
    if not isinstance(cell.kit_name, str):
        raise ParameterError(f"kit_name = {cell.kit_name!r}: must be a kit name")
    object.__setattr__(cell, "kit", get_kit(cell.kit_name))
    cell.validate()


def _micrometres(obj: object, names: tuple[str, ...]) -> None:
    """Store each named field as a float; anything but a finite number is an error naming it."""
    for name in names:
        value = getattr(obj, name)
        if not is_real(value):
            raise ParameterError(f"{type(obj).__name__}.{name} = {value!r}: must be a finite number of micrometres")
        object.__setattr__(obj, name, float(value))


def _check_grid(field: str, values: dict[str, float], grid: float) -> None:
    for name, value in values.items():
        if not on_grid(value, grid):
            raise ParameterError(f"{field}.{name} = {value:.6g} um is off the kit's {grid * 1000:g} nm grid")


@dataclass(frozen=True)
class Mos:
    """One multi-finger MOS device: total width w, length l (um), ng fingers."""

    w: float
    l: float
    ng: int

    def __post_init__(self) -> None:
        _micrometres(self, ("w", "l"))
        if isinstance(self.ng, bool) or not isinstance(self.ng, numbers.Integral):
            raise ParameterError(f"Mos.ng = {self.ng!r}: the finger count must be a whole number")
        object.__setattr__(self, "ng", int(self.ng))  # numpy integers are welcome; store a plain int

    @property
    def w_finger(self) -> float:
        return self.w / self.ng

    def check(self, field: str, limits: DeviceLimits, finger_multiple: int = 2, why: str = "sources on both outer edges",
              w_finger_max: float | None = None) -> None:
        """Raise ParameterError naming `field` and the limit it breaks; the layout wants the finger
        count to be a multiple of `finger_multiple` for the reason `why`."""
        if self.ng < 1:
            raise ParameterError(f"{field}.ng = {self.ng!r}: finger count must be a positive integer")
        if self.ng % finger_multiple:
            count = "an even finger count" if finger_multiple == 2 else f"a finger count that is a multiple of {finger_multiple}"
            raise ParameterError(f"{field}.ng = {self.ng}: the layout needs {count} ({why})")
        if not self.l > 0 or self.l < limits.l_min:
            raise ParameterError(f"{field}.l = {self.l} um is below the kit minimum {limits.l_min} um for {limits.model}")
        if not self.w > 0 or self.w_finger < limits.w_min_finger:
            raise ParameterError(
                f"{field}.w = {self.w} um gives {self.w_finger:.6g} um per finger, below the kit minimum "
                f"{limits.w_min_finger} um for {limits.model}"
            )
        if w_finger_max is not None and self.w_finger > w_finger_max + 1e-9:
            raise ParameterError(
                f"{field}.w = {self.w} um gives {self.w_finger:.6g} um per finger, above the layout's maximum "
                f"{w_finger_max} um per finger; use more fingers"
            )
        _check_grid(field, {"l": self.l, "w/ng": self.w_finger}, limits.grid)

    def spice_card(self, name: str, d: str, g: str, s: str, b: str, model: str) -> str:
        """ngspice instance (the kit's MOS models are subcircuits); mm_ok=1 lets mismatch draw."""
        return f"X{name} {d} {g} {s} {b} {model} w={self.w:.4f}u l={self.l:.4f}u ng={self.ng} m=1 mm_ok=1"

    def cdl_card(self, name: str, d: str, g: str, s: str, b: str, model: str) -> str:
        """CDL element card for the kit's LVS (ng is not compared; W is the total width)."""
        return f"M{name} {d} {g} {s} {b} {model} w={self.w:.4f}u l={self.l:.4f}u ng={self.ng} m=1"


@dataclass(frozen=True)
class Rppd:
    """One unbent (b=0) rppd segment, w x l in um; the kit's LVS has open problems with bent ones."""

    w: float
    l: float

    def __post_init__(self) -> None:
        _micrometres(self, ("w", "l"))

    def check(self, field: str, limits: ResistorLimits) -> None:
        for name, value, low in (("w", self.w, limits.w_min), ("l", self.l, limits.l_min)):
            if value < low:
                raise ParameterError(f"{field}.{name} = {value} um is below the kit minimum {low} um for {limits.model}")
        _check_grid(field, {"w": self.w, "l": self.l}, limits.grid)

    def spice_card(self, name: str, a: str, b: str, bulk: str, model: str) -> str:
        return f"X{name} {a} {b} {bulk} {model} w={self.w:.4f}u l={self.l:.4f}u b=0 m=1 mm_ok=1"

    def cdl_card(self, name: str, a: str, b: str, bulk: str, model: str) -> str:
        return f"R{name} {a} {b} {bulk} {model} w={self.w:.4f}u l={self.l:.4f}u b=0 m=1"


@dataclass(frozen=True)
class RppdChain:
    """`segments` equal unbent rppd segments w x l (um) in series: a resistor built from a unit,
    so two chains of one unit keep their ratio over sheet, head and temperature corners."""

    w: float
    l: float
    segments: int

    def __post_init__(self) -> None:
        _micrometres(self, ("w", "l"))
        if isinstance(self.segments, bool) or not isinstance(self.segments, numbers.Integral):
            raise ParameterError(f"RppdChain.segments = {self.segments!r}: must be a whole number")
        object.__setattr__(self, "segments", int(self.segments))

    @property
    def unit(self) -> Rppd:
        return Rppd(self.w, self.l)

    def check(self, field: str, limits: ResistorLimits) -> None:
        if self.segments < 1:
            raise ParameterError(f"{field}.segments = {self.segments}: a chain needs at least 1 segment")
        self.unit.check(field, limits)

    def _nodes(self, name: str, a: str, b: str) -> list[tuple[str, str, str]]:
        """(instance, from, to) of each segment, a to b through nets <name>_1 .. <name>_<n-1>."""
        nets = [a, *(f"{name}_{k}" for k in range(1, self.segments)), b]
        return [(f"{name}_{k}", nets[k], nets[k + 1]) for k in range(self.segments)]

    def spice_cards(self, name: str, a: str, b: str, bulk: str, model: str) -> list[str]:
        return [self.unit.spice_card(i, x, y, bulk, model) for i, x, y in self._nodes(name, a, b)]

    def cdl_cards(self, name: str, a: str, b: str, bulk: str, model: str) -> list[str]:
        return [self.unit.cdl_card(i, x, y, bulk, model) for i, x, y in self._nodes(name, a, b)]


@dataclass(frozen=True)
class Cmim:
    """One MIM capacitor, w x l in um."""

    w: float
    l: float

    def __post_init__(self) -> None:
        _micrometres(self, ("w", "l"))

    @property
    def area(self) -> float:
        return self.w * self.l

    def check(self, field: str, limits: CapacitorLimits) -> None:
        for name, value in (("w", self.w), ("l", self.l)):
            if value < limits.side_min:
                raise ParameterError(f"{field}.{name} = {value} um is below the kit's minimum side {limits.side_min} um for {limits.model}")
        if self.area > limits.area_max:
            raise ParameterError(f"{field}: area {self.area:.6g} um^2 is above the kit's maximum {limits.area_max:g} um^2 for {limits.model}")
        _check_grid(field, {"w": self.w, "l": self.l}, limits.grid)

    def spice_card(self, name: str, top: str, bottom: str, model: str) -> str:
        return f"X{name} {top} {bottom} {model} w={self.w:.4f}u l={self.l:.4f}u m=1 mm_ok=1"

    def cdl_card(self, name: str, top: str, bottom: str, model: str) -> str:
        return f"C{name} {top} {bottom} {model} w={self.w:.4f}u l={self.l:.4f}u m=1"


# ---------------------------------------------------------------------------------------------
# Parameter files: a cell's init fields as a mapping (nested dataclasses as nested mappings)
# ---------------------------------------------------------------------------------------------


def _init_fields(cls: type) -> dict[str, dataclasses.Field]:
    return {f.name: f for f in dataclasses.fields(cls) if f.init}


def params_of(obj: object) -> dict:
    """The init fields of a dataclass instance as plain data, the format of a params file."""
    return {
        name: params_of(value) if dataclasses.is_dataclass(value) else value
        for name, value in ((n, getattr(obj, n)) for n in _init_fields(type(obj)))
    }


def params_yaml(obj: object) -> str:
    """A params file: what `odemux size --write-params` writes and `--params` reads."""
    import yaml

    return f"# {type(obj).__name__} params (sizes in um); odemux signoff <cell> --params FILE signs off exactly these\n" + yaml.safe_dump(
        params_of(obj), sort_keys=False
    )


def from_params(cls: type, data: object, where: str):
    """Build dataclass `cls` from a mapping of its init fields; errors name `where` and the field."""
    fields = _init_fields(cls)
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: must be a mapping of {cls.__name__}'s fields {list(fields)}, got {type(data).__name__}")
    unknown = sorted(str(k) for k in data if k not in fields)
    if unknown:
        raise ParameterError(f"{where}: unknown field(s) {unknown}; {cls.__name__} has {list(fields)}")
    required = [n for n, f in fields.items() if f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING]
    missing = [n for n in required if n not in data]
    if missing:
        raise ParameterError(f"{where}: missing field(s) {missing} of {cls.__name__}")
    hints = typing.get_type_hints(cls)
    kwargs = {}
    for name, value in data.items():
        hint = hints[name]
        kwargs[name] = from_params(hint, value, f"{where}.{name}") if dataclasses.is_dataclass(hint) else value
    try:
        return cls(**kwargs)
    except ParameterError as err:
        raise ParameterError(f"{where}: {err}") from None


# ---------------------------------------------------------------------------------------------
# Independent cross-checks: a figure against another bench's, with the tolerance that holds them
# ---------------------------------------------------------------------------------------------


def crosscheck(quantity: str, unit: str, at: str, bench: float, independent: float, tolerance: float,
               relative: bool = False) -> dict:
    """One cross-check record; `tolerance` is in the unit, or a fraction of the bench figure when
    `relative`. A disagreement fails the run (flow.check_crosschecks)."""
    gap = abs(independent / bench - 1) if relative else abs(independent - bench)
    return {"quantity": quantity, "unit": unit, "at": at, "bench": bench, "independent": independent,
            "tolerance": f"{tolerance * 100:g}%" if relative else f"{tolerance:g} {unit}", "agree": bool(gap <= tolerance)}


def unity_gain_by_interpolation(freq, gain) -> tuple[float, float]:
    """A loop's 0 dB crossing and phase margin found a second way, for the cross-checks: numpy's
    interpolation of log f against |T| in dB between the two points around the first fall below
    0 dB, and of the unwrapped phase at that frequency. It shares no code with the benches'
    crossing finder (cells/ota/benches.py Loop.crossing), so a fault in one shows against the other."""
    import numpy as np

    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    mag_db = 20 * np.log10(np.abs(gain))
    first_below = int(np.argmax(mag_db < 0))
    if mag_db[first_below] >= 0 or first_below == 0:
        raise ParameterError("the loop gain does not cross 0 dB inside the sweep")
    span = slice(first_below - 1, first_below + 1)
    log_fc = float(np.interp(0.0, mag_db[span][::-1], np.log10(freq[span])[::-1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 10**log_fc, 180.0 + float(np.interp(log_fc, np.log10(freq), phase))
