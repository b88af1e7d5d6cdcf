"""Kit facts in one place: device limits, corner sets, RC pairing and tool paths.

Only IHP SG13G2 is supported. Any other name raises UnknownKitError ("nokit").
"""

from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from odemux.errors import ToolMissingError, UnknownCornerError, UnknownKitError

DEFAULT_KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class DeviceLimits:
    """Drawn-size limits of one device, in micrometres."""

    model: str
    w_min_finger: float
    l_min: float
    grid: float = 0.005


@dataclass(frozen=True)
class Corner:
    """One simulation corner: process corners of each device family, supply and temperature."""

    mos: str
    res: str
    cap: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        return f"{self.mos.removeprefix('mos_')}_{self.res.removeprefix('res_')}_{self.vdd:.1f}V_{self.temp:g}C"


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    nmos_hv: DeviceLimits
    pmos_hv: DeviceLimits
    mos_corners: tuple[str, ...]
    res_corners: tuple[str, ...]
    cap_corners: tuple[str, ...]
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    vdd_nominal: float
    # Magic RC extraction variant paired with each resistor (back-end) corner:
    # a slow back end is high R and high C, a fast one low R and low C.
    rc_variant_by_res: dict[str, str]

    # ---- corners -------------------------------------------------------
    def corner(self, mos: str, res: str, vdd: float, temp: float, cap: str = "cap_typ") -> Corner:
        for field, value, allowed in (
            ("mos", mos, self.mos_corners),
            ("res", res, self.res_corners),
            ("cap", cap, self.cap_corners),
            ("vdd", vdd, self.supplies),
            ("temp", temp, self.temperatures),
        ):
            if value not in allowed:
                raise UnknownCornerError(f"corner field '{field}'={value!r} is not one of {list(allowed)} of kit {self.name}")
        return Corner(mos, res, cap, vdd, temp)

    def short_corners(self) -> tuple[Corner, ...]:
        """Typical and the two extremes: the set CI runs."""
        return (
            self.corner("mos_tt", "res_typ", 3.3, 27),
            self.corner("mos_ss", "res_wcs", 3.0, 125),
            self.corner("mos_ff", "res_bcs", 3.6, -40),
        )

    def full_corners(self) -> tuple[Corner, ...]:
        """Every MOS x RES x supply x temperature combination (5 x 3 x 3 x 3)."""
        return tuple(
            self.corner(m, r, v, t)
            for m, r, v, t in product(self.mos_corners, self.res_corners, self.supplies, self.temperatures)
        )

    def corner_set(self, name: str) -> tuple[Corner, ...]:
        sets = {"short": self.short_corners, "full": self.full_corners}
        if name not in sets:
            raise UnknownCornerError(f"corner set {name!r} is not one of {sorted(sets)}")
        return sets[name]()

    def corner_by_name(self, name: str) -> Corner:
        for corner in self.full_corners():
            if corner.name == name:
                return corner
        raise UnknownCornerError(f"corner {name!r} is not a corner of kit {self.name}")

    def rc_variant(self, corner: Corner) -> str:
        return self.rc_variant_by_res[corner.res]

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
    def magicrc(self) -> Path:
        return self.tech / "magic" / "ihp-sg13g2.magicrc"

    def env(self) -> dict[str, str]:
        """Environment for every tool subprocess: the kit named explicitly (the machine default is another kit)."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.name
        env["KLAYOUT_PATH"] = str(self.klayout_path)
        env["OMP_NUM_THREADS"] = "1"
        return env


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def get_kit(name: str = DEFAULT_KIT) -> Kit:
    if name != DEFAULT_KIT:
        raise UnknownKitError(f"nokit: kit {name!r} is not supported (supported: {DEFAULT_KIT})")
    root = pdk_root() / name
    if not root.is_dir():
        raise UnknownKitError(f"nokit: kit {name!r} is not installed under PDK_ROOT={root.parent}")
    return Kit(
        name=name,
        root=root,
        nmos_hv=DeviceLimits("sg13_hv_nmos", w_min_finger=0.30, l_min=0.45),
        pmos_hv=DeviceLimits("sg13_hv_pmos", w_min_finger=0.30, l_min=0.40),
        mos_corners=("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
        res_corners=("res_typ", "res_bcs", "res_wcs"),
        cap_corners=("cap_typ", "cap_bcs", "cap_wcs"),
        supplies=(3.0, 3.3, 3.6),
        temperatures=(-40, 27, 125),
        vdd_nominal=3.3,
        rc_variant_by_res={"res_typ": "", "res_wcs": "hrhc", "res_bcs": "lrlc"},
    )


def require_tool(name: str) -> str:
    """Path of an external tool, or a clear error naming it."""
    path = shutil.which(name)
    if path is None:
        raise ToolMissingError(f"tool '{name}' is not on PATH; install it (see README) before running this step")
    return path
