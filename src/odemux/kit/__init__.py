"""Kit facts in one place: device limits, the model-library corner sections and RC extraction
variants the kit offers, supply and temperature ranges, and tool paths.

Which corners a run uses, how back-end corners pair, and which kit the project is built on are
the spec's choices (spec/odemux.yaml); this module only says what the kit has. A kit name this
module does not implement raises UnknownKitError ("nokit").
"""

from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from odemux.errors import ToolMissingError, UnknownCornerError, UnknownKitError


@dataclass(frozen=True)
class DeviceLimits:
    """Drawn-size limits of one device, in micrometres."""

    model: str
    w_min_finger: float
    l_min: float
    grid: float = 0.005


@dataclass(frozen=True)
class ResistorLimits:
    """Drawn-size limits of a resistor device, in micrometres. Its sheet and head resistance are
    measured by a characterisation bench (cells/devices.py), never typed in."""

    model: str
    w_min: float
    l_min: float
    grid: float = 0.005


@dataclass(frozen=True)
class CapacitorLimits:
    """Drawn-size limits of a MIM capacitor, in micrometres. Its area and perimeter density are
    measured by a characterisation bench (cells/devices.py), never typed in."""

    model: str
    side_min: float
    area_max: float  # um^2
    grid: float = 0.005


@dataclass(frozen=True)
class Corner:
    """One simulation corner: the MOS corner, a back-end corner (resistor and capacitor model
    corners with the RC extraction variant paired with them), supply and temperature."""

    mos: str
    backend: str
    res: str
    cap: str
    rc: str  # "nominal" or a Magic RC variant such as "hrhc"
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        return f"{self.mos.removeprefix('mos_')}_{self.backend}_{self.vdd:.1f}V_{self.temp:g}C"


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    nmos_hv: DeviceLimits
    pmos_hv: DeviceLimits
    rppd: ResistorLimits
    cmim: CapacitorLimits
    # Sections of the kit's corner libraries (cornerMOShv.lib, cornerRES.lib, cornerCAP.lib).
    mos_corners: tuple[str, ...]
    res_corners: tuple[str, ...]
    cap_corners: tuple[str, ...]
    # RC variants of Magic's ngspice extraction style; "nominal" is the plain style. The kit's
    # `(lvs)` variant is left out on purpose: it writes M cards without parasitics.
    rc_variants: tuple[str, ...]
    supply_range: tuple[float, float]  # V, the HV devices' rated supply
    temp_range: tuple[float, float]  # degC, where the models are qualified
    mismatch_suffix: str  # a corner section plus this suffix adds mismatch (mos_tt -> mos_tt_mismatch)
    # The 1.2 V core: sections of cornerMOSlv.lib and the standard-cell library's supply range
    # (its liberties span 1.08 V slow to 1.65 V fast).
    lv_mos_corners: tuple[str, ...]
    lv_supply_range: tuple[float, float]
    stdcell_library: str  # the standard-cell library under libs.ref

    def mismatch_sections(self, corner: Corner) -> dict[str, str]:
        """The library sections that add device mismatch to `corner` (for Monte Carlo)."""
        return {"mos": f"{corner.mos}{self.mismatch_suffix}", "res": f"{corner.res}{self.mismatch_suffix}",
                "cap": f"{corner.cap}{self.mismatch_suffix}"}

    def corner(self, mos: str, backend: str, res: str, cap: str, rc: str, vdd: float, temp: float) -> Corner:
        """A corner built from names the kit has; an unknown one names the field and the choices."""
        for field, value, allowed in (
            ("mos", mos, self.mos_corners),
            ("res", res, self.res_corners),
            ("cap", cap, self.cap_corners),
            ("rc", rc, self.rc_variants),
        ):
            if value not in allowed:
                raise UnknownCornerError(f"corner field '{field}' = {value!r} is not one of {list(allowed)} of kit {self.name}")
        for field, value, (low, high), unit in (("vdd", vdd, self.supply_range, "V"), ("temp", temp, self.temp_range, "C")):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise UnknownCornerError(f"corner field '{field}' = {value!r} is outside kit {self.name}'s range {low:g} to {high:g} {unit}")
        return Corner(mos, backend, res, cap, rc, float(vdd), float(temp))

    # ---- files and tools ----------------------------------------------
    @property
    def tech(self) -> Path:
        return self.root / "libs.tech"

    @property
    def spiceinit(self) -> Path:
        return self.tech / "ngspice" / ".spiceinit"

    @property
    def klayout_path(self) -> Path:
        return self.tech / "klayout"

    @property
    def drc_script(self) -> Path:
        return self.tech / "klayout" / "tech" / "drc" / "run_drc.py"

    @property
    def lvs_script(self) -> Path:
        return self.tech / "klayout" / "tech" / "lvs" / "run_lvs.py"

    @property
    def stdcells(self) -> Path:
        return self.root / "libs.ref" / self.stdcell_library

    def stdcell_file(self, kind: str, name: str | None = None) -> Path:
        """The standard-cell library's file of one kind (cdl, spice, lef, gds, verilog, lib):
        <library>.<kind>, or `name`.<kind> (a liberty corner, the tech LEF)."""
        suffix = {"verilog": "v", "lib": "lib"}.get(kind, kind)
        return self.stdcells / kind / f"{name or self.stdcell_library}.{suffix}"

    @property
    def lv_mos_lib(self) -> str:
        return "cornerMOSlv.lib"

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{self.name}_setup.tcl"

    def env(self) -> dict[str, str]:
        """Environment for every tool subprocess: the kit named explicitly (the machine default is another kit)."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.name
        env["KLAYOUT_PATH"] = str(self.klayout_path)
        env["OMP_NUM_THREADS"] = "1"
        return env


def _ihp_sg13g2(name: str, root: Path) -> Kit:
    return Kit(
        name=name,
        root=root,
        nmos_hv=DeviceLimits("sg13_hv_nmos", w_min_finger=0.30, l_min=0.45),
        pmos_hv=DeviceLimits("sg13_hv_pmos", w_min_finger=0.30, l_min=0.40),
        rppd=ResistorLimits("rppd", w_min=0.50, l_min=0.50),  # the PCell's minimum sizes
        cmim=CapacitorLimits("cap_cmim", side_min=1.14, area_max=5625.0),  # the PCell's sides and the kit's largest area
        mos_corners=("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
        res_corners=("res_typ", "res_bcs", "res_wcs"),
        cap_corners=("cap_typ", "cap_bcs", "cap_wcs"),
        rc_variants=("nominal", "hrhc", "lrlc", "hrlc", "lrhc"),
        supply_range=(3.0, 3.6),
        temp_range=(-40.0, 125.0),
        mismatch_suffix="_mismatch",
        lv_mos_corners=("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
        lv_supply_range=(1.08, 1.65),
        stdcell_library="sg13g2_stdcell",
    )


# The kits this library implements, by the name the spec gives.
KITS = {"ihp-sg13g2": _ihp_sg13g2}


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise UnknownKitError("PDK_ROOT is not set: point it at the folder that holds the process kits (e.g. export PDK_ROOT=/opt/pdk)")
    return Path(value)


def get_kit(name: str) -> Kit:
    """The kit `name`, installed under $PDK_ROOT; any other name is `nokit`."""
    if name not in KITS:
        raise UnknownKitError(f"nokit: kit {name!r} is not supported (supported: {sorted(KITS)})")
    root = pdk_root() / name
    if not (root / "libs.tech").is_dir():
        raise UnknownKitError(f"nokit: kit {name!r} is not installed under PDK_ROOT={root.parent} (no {root / 'libs.tech'})")
    return KITS[name](name, root)


def require_tool(name: str) -> str:
    """Path of an external tool, or a clear error naming it."""
    path = shutil.which(name)
    if path is None:
        raise ToolMissingError(f"tool '{name}' is not on PATH; install it (see README) before running this step")
    return path


def python_exe() -> str:
    """$PYTHON_EXE: the Python that runs the kit's run_drc.py and run_lvs.py (it needs the klayout module)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise ToolMissingError("PYTHON_EXE is not set: point it at the Python that has the klayout module and runs the "
                               "kit's run_drc.py and run_lvs.py (on these machines: export PYTHON_EXE=/opt/eda/bin/python3)")
    if shutil.which(exe) is None:
        raise ToolMissingError(f"PYTHON_EXE = {exe!r} is not an executable; point it at the Python that has the klayout module")
    return exe
