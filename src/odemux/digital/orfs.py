"""Synthesis, place and route by the OpenROAD flow scripts (Yosys inside), on the kit's own
standard-cell files, in a folder of the run's own (WORK_HOME outside the flow's folder).

The flow's platform scripts (tracks, power grid, RC settings) come from its ihp-sg13g2 platform;
the technology LEF, the cells' LEF, liberty and GDS are the kit's under PDK_ROOT.
"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from odemux.errors import ToolFailedError, ToolMissingError
from odemux.kit import Kit
from odemux.tools import run_tool, write_atomic

PLATFORM = "ihp-sg13g2"
# Fill cells alone: the kit's decap cells break M1.b beside some neighbours in the kit's DRC.
FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2")
SEED = 1  # OR_SEED, the flow's only seed
# One thread: the same inputs route the same way every time.
FLOW_THREADS = 1


def flow_home() -> Path:
    """$FLOW_HOME: the flow scripts' folder (the one holding their Makefile)."""
    value = os.environ.get("FLOW_HOME")
    if not value:
        raise ToolMissingError("FLOW_HOME is not set: point it at the OpenROAD flow scripts' flow folder "
                               "(on these machines: export FLOW_HOME=/opt/orfs/flow)")
    home = Path(value)
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise ToolMissingError(f"FLOW_HOME = {home}: no Makefile or no platforms/{PLATFORM} there; point it at the flow scripts' flow folder")
    return home


@dataclass(frozen=True)
class Implementation:
    """The flow's products of one block: the routed netlist, its GDS, database and parasitics."""

    netlist: Path
    gds: Path
    odb: Path
    spef: Path
    log: Path


def config(top: str, rtl: Path, sdc: Path, kit: Kit, die: tuple[float, float, float], liberty: str, hold_margin: float, work: Path) -> str:
    """The flow's design configuration: a fixed die (width, height, core margin in um), hold
    repaired to `hold_margin` ns of slack."""
    width, height, margin = die
    return "\n".join([
        f"# {top}: the OpenROAD flow scripts' configuration, written by odemux",
        f"export DESIGN_NAME = {top}",
        f"export DESIGN_NICKNAME = {top}",
        f"export PLATFORM = {PLATFORM}",
        f"export VERILOG_FILES = {rtl}",
        f"export SDC_FILE = {sdc}",
        f"export WORK_HOME = {work}",
        f"export DIE_AREA = 0 0 {width:g} {height:g}",
        f"export CORE_AREA = {margin:g} {margin:g} {width - margin:g} {height - margin:g}",
        f"export OR_SEED = {SEED}",
        f"export TECH_LEF = {kit.stdcell_file('lef', 'sg13g2_tech')}",
        f"export SC_LEF = {kit.stdcell_file('lef')}",
        f"export LIB_FILES = {kit.stdcell_file('lib', liberty)}",
        f"export GDS_FILES = {kit.stdcell_file('gds')}",
        f"export FILL_CELLS = {' '.join(FILL_CELLS)}",
        f"export HOLD_SLACK_MARGIN = {hold_margin:g}",
        "export SKIP_REPORT_METRICS = 1",  # the flow's own metrics: this chain reads its own reports
        "",
    ])


def implement(top: str, rtl: Path, sdc: Path, kit: Kit, die: tuple[float, float, float], liberty: str, hold_margin: float,
              out: Path) -> Implementation:
    """RTL to routed GDS in `out` (the flow's WORK_HOME is out/work)."""
    home = flow_home()
    out.mkdir(parents=True, exist_ok=True)
    design = write_atomic(out / "config.mk", config(top, rtl.absolute(), sdc.absolute(), kit, die, liberty, hold_margin, (out / "work").absolute()))
    proc = run_tool(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={design.absolute()}", f"NUM_CORES={FLOW_THREADS}",
                     f"FLOW_HOME={home}"], out, kit, "flow.log", check=False)
    results = out / "work" / "results" / PLATFORM / top / "base"
    found = Implementation(results / "6_final.v", results / "6_final.gds", results / "6_final.odb", results / "6_final.spef", out / "flow.log")
    missing = [p.name for p in (found.netlist, found.gds, found.odb, found.spef) if not p.is_file()]
    if proc.returncode != 0 or missing:
        raise ToolFailedError(f"the OpenROAD flow exited {proc.returncode}" + (f" without {missing}" if missing else "")
                              + f"; see {out / 'flow.log'} and the logs under {out / 'work' / 'logs'}")
    return found


def write_views(odb: Path, top: str, kit: Kit, out: Path) -> tuple[Path, Path]:
    """(CDL, LEF) of the routed block: OpenROAD's write_cdl with the kit's cells as masters, its
    fillers included, the masters' file included by a QUOTED path (the kit's LVS deck cannot
    open an unquoted one and still reports a pass); and its abstract LEF."""
    masters = kit.stdcell_file("cdl")
    raw, lef = out / f"{top}.raw.cdl", out / f"{top}.lef"
    script = write_atomic(out / "views.tcl", "\n".join([
        f"read_db {odb.absolute()}",
        f"write_cdl -masters {masters} -include_fillers {raw.absolute()}",
        f"write_abstract_lef {lef.absolute()}",
        "exit", ""]))
    run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(script.absolute())], out, kit, "views.log")
    cdl = write_atomic(out / f"{top}.cdl", f'.INCLUDE "{masters}"\n' + raw.read_text())
    raw.unlink()
    return cdl, lef
