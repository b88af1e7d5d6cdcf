"""Bad input of every kind: a clear error naming the field (or variable, tool, file) and the limit,
exit code 2 on the command line, and nothing created or half-written."""

from __future__ import annotations

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from odemux.cells.common import Mos
from odemux.cells.switch import SwitchPair
from odemux.cli import main
from odemux.errors import ParameterError, UnknownCornerError, UnknownKitError
from odemux.spec import current

GOOD_SERIES = Mos(40.0, 0.45, 4)
GOOD_SHUNT = Mos(4.0, 0.45, 2)
SIGNED_OFF = current().root / "views" / "switch" / "odemux_switch.params.yaml"

# ---- the dataclass: sizes, names and kit --------------------------------------------------------

CELL_CASES = [
    ("w_infinite", lambda: Mos(float("inf"), 0.45, 4), r"Mos\.w = inf: must be a finite number"),
    ("w_nan", lambda: Mos(float("nan"), 0.45, 4), r"Mos\.w = nan: must be a finite number"),
    ("w_string", lambda: Mos("40", 0.45, 4), r"Mos\.w = '40': must be a finite number"),
    ("w_none", lambda: Mos(None, 0.45, 4), r"Mos\.w = None: must be a finite number"),
    ("w_boolean", lambda: Mos(True, 0.45, 4), r"Mos\.w = True: must be a finite number"),
    ("l_nan", lambda: Mos(40.0, float("nan"), 4), r"Mos\.l = nan: must be a finite number"),
    ("ng_float", lambda: Mos(40.0, 0.45, 4.0), r"Mos\.ng = 4\.0: the finger count must be a whole number"),
    ("ng_boolean", lambda: Mos(40.0, 0.45, True), r"Mos\.ng = True: the finger count must be a whole number"),
    ("ng_none", lambda: Mos(40.0, 0.45, None), r"Mos\.ng = None: the finger count must be a whole number"),
    ("finger_wider_than_layout", lambda: SwitchPair(series=Mos(64.0, 0.45, 2), shunt=GOOD_SHUNT),
     r"series\.w = 64\.0 um gives 32 um per finger, above the layout's maximum 30\.0 um"),
    ("finger_just_wider_than_layout", lambda: SwitchPair(series=Mos(60.01, 0.45, 2), shunt=GOOD_SHUNT),
     r"series\.w = 60\.01 um gives 30\.005 um per finger, above the layout's maximum 30\.0 um"),
    ("odd_fingers", lambda: SwitchPair(series=Mos(40.0, 0.45, 5), shunt=GOOD_SHUNT), r"series\.ng = 5: the layout needs an even finger count"),
    ("zero_fingers", lambda: SwitchPair(series=GOOD_SERIES, shunt=Mos(4.0, 0.45, 0)), r"shunt\.ng = 0: finger count must be a positive integer"),
    ("negative_fingers", lambda: SwitchPair(series=GOOD_SERIES, shunt=Mos(4.0, 0.45, -2)), r"shunt\.ng = -2: finger count must be a positive"),
    ("width_off_grid", lambda: SwitchPair(series=Mos(40.002, 0.45, 4), shunt=GOOD_SHUNT), r"series\.w/ng = 10\.0005 um is off the kit's 5 nm grid"),
    ("length_off_grid", lambda: SwitchPair(series=Mos(40.0, 0.4525, 4), shunt=GOOD_SHUNT), r"series\.l = 0\.4525 um is off the kit's 5 nm grid"),
    ("length_under_minimum", lambda: SwitchPair(series=Mos(40.0, 0.44, 4), shunt=GOOD_SHUNT), r"series\.l = 0\.44 um is below the kit minimum 0\.45"),
    ("width_under_minimum", lambda: SwitchPair(series=GOOD_SERIES, shunt=Mos(0.58, 0.45, 2)), r"shunt\.w = 0\.58 um gives 0\.29 um per finger, below the kit minimum 0\.3"),
    ("name_not_identifier", lambda: SwitchPair(series=GOOD_SERIES, shunt=GOOD_SHUNT, name="odemux switch"), r"name = 'odemux switch': a cell name must be a plain identifier"),
    ("name_not_text", lambda: SwitchPair(series=GOOD_SERIES, shunt=GOOD_SHUNT, name=7), r"name = 7: a cell name must be a plain identifier"),
    ("device_not_mos", lambda: SwitchPair(series=(40.0, 0.45, 4), shunt=GOOD_SHUNT), r"series = \(40\.0, 0\.45, 4\): must be a Mos"),
]


@pytest.mark.parametrize("make, message", [c[1:] for c in CELL_CASES], ids=[c[0] for c in CELL_CASES])
def test_bad_cell_parameter(make, message):
    with pytest.raises(ParameterError, match=message):
        make()


def test_just_inside_the_layout_finger_limit():
    assert SwitchPair(series=Mos(60.0, 0.45, 2), shunt=GOOD_SHUNT).series.w_finger == 30.0


def test_unknown_kit_in_the_cell():
    with pytest.raises(UnknownKitError, match="nokit: kit 'nokit' is not supported"):
        SwitchPair(series=GOOD_SERIES, shunt=GOOD_SHUNT, kit_name="nokit")


def test_numpy_sizes_are_accepted_as_plain_numbers():
    cell = SwitchPair(series=Mos(np.float64(40.0), np.float64(0.45), np.int64(4)), shunt=Mos(4.0, 0.45, np.int32(2)))
    assert type(cell.series.ng) is int and type(cell.series.w) is float and cell.series == GOOD_SERIES
    assert "Xseries_p outp en inp vss sg13_hv_nmos w=40.0000u l=0.4500u ng=4 m=1 mm_ok=1" in cell.spice()


def test_spice_refuses_a_finger_the_layout_cannot_draw():
    """The finger limit is the dataclass's, so no netlist of an undrawable cell is ever written."""
    with pytest.raises(ParameterError, match="above the layout's maximum"):
        SwitchPair(series=Mos(64.0, 0.45, 2), shunt=GOOD_SHUNT).spice()


def test_unknown_corner_by_name():
    with pytest.raises(UnknownCornerError, match=r"corner 'tt_typ_3\.3V_85C' is in none of the corner sets \['full', 'short'\]"):
        current().corner("tt_typ_3.3V_85C")


# ---- the command line: each is exit 2 and leaves the build folder uncreated ----------------------


def _python_without_klayout(tmp: Path) -> str:
    exe = tmp / "python_without_klayout"
    exe.write_text("#!/bin/sh\nexit 1\n")
    exe.chmod(0o755)
    return str(exe)


def _path_without(tmp: Path, tool: str) -> str:
    """A PATH with every tool the chain uses but `tool`."""
    folder = tmp / f"bin_without_{tool}"
    folder.mkdir()
    for name in ("ngspice", "klayout", "magic"):
        if name != tool:
            (folder / name).symlink_to(shutil.which(name))
    return str(folder)


def _params(tmp: Path, text: str) -> str:
    path = tmp / "params.yaml"
    path.write_text(text)
    return str(path)


GOOD_PARAMS = SIGNED_OFF.read_text()

# id, (argv after the command's own words, {env var: value or None to unset}) from tmp, stderr pattern
CLI_CASES = [
    ("unknown_cell", lambda t: (["corners", "opamp"], {}), r"argument CELL: invalid choice: 'opamp'"),
    ("unknown_corner_set", lambda t: (["corners", "switch", "--set", "huge"], {}), r"corner set 'huge' is not one of \['full', 'short'\]"),
    ("workers_zero", lambda t: (["signoff", "switch", "--workers", "0"], {}), r"argument --workers: must be a whole number of workers >= 1, got '0'"),
    ("workers_negative", lambda t: (["--workers", "-3", "signoff", "switch"], {}), r"argument --workers: must be a whole number of workers >= 1, got '-3'"),
    ("workers_not_a_number", lambda t: (["signoff", "switch", "--workers", "four"], {}), r"argument --workers: must be a whole number of workers >= 1, got 'four'"),
    ("build_is_a_file", lambda t: (["signoff", "switch", "--build", str(t / "a_file")], {}), r"--build = .*a_file: .*a_file is a file, not a folder"),
    ("build_not_writable", lambda t: (["signoff", "switch", "--build", "/proc/self/odemux_build"], {}), r"--build = /proc/self/odemux_build: cannot write in /proc/self"),
    ("params_missing", lambda t: (["signoff", "switch", "--params", str(t / "none.yaml")], {}), r"--params = '.*none\.yaml': no such file"),
    ("params_broken_yaml", lambda t: (["signoff", "switch", "--params", _params(t, "series: [w: 1\n")], {}), r"--params .*params\.yaml: not valid YAML"),
    ("params_unknown_field", lambda t: (["signoff", "switch", "--params", _params(t, GOOD_PARAMS + "bias: 3\n")], {}),
     r"--params .*: unknown field\(s\) \['bias'\]; SwitchPair has \['series', 'shunt', 'name', 'kit_name'\]"),
    ("params_missing_field", lambda t: (["signoff", "switch", "--params", _params(t, "series: {w: 40.0, l: 0.45, ng: 4}\n")], {}),
     r"--params .*: missing field\(s\) \['shunt'\] of SwitchPair"),
    ("params_size_is_text", lambda t: (["signoff", "switch", "--params", _params(t, GOOD_PARAMS.replace("w: 348.66", "w: wide"))], {}),
     r"--params .*\.series: Mos\.w = 'wide': must be a finite number"),
    ("params_under_kit_minimum", lambda t: (["signoff", "switch", "--params", _params(t, GOOD_PARAMS.replace("l: 0.45\n", "l: 0.4\n", 1))], {}),
     r"--params .*: series\.l = 0\.4 um is below the kit minimum 0\.45"),
    ("params_nokit", lambda t: (["signoff", "switch", "--params", _params(t, GOOD_PARAMS.replace("kit_name: ihp-sg13g2", "kit_name: nokit"))], {}),
     r"nokit: kit 'nokit' is not supported"),
    ("write_params_is_a_folder", lambda t: (["size", "switch", "--write-params", str(t)], {}), r"--write-params = .*: is a folder; give a file name"),
    ("python_exe_unset", lambda t: (["signoff", "switch"], {"PYTHON_EXE": None}), r"PYTHON_EXE is not set: point it at the Python that has the klayout module"),
    ("python_exe_missing", lambda t: (["signoff", "switch"], {"PYTHON_EXE": str(t / "no_python")}), r"PYTHON_EXE = '.*no_python' is not an executable"),
    ("python_exe_without_klayout", lambda t: (["signoff", "switch"], {"PYTHON_EXE": _python_without_klayout(t)}),
     r"PYTHON_EXE = '.*python_without_klayout' cannot import the klayout module"),
    ("pdk_root_unset", lambda t: (["signoff", "switch"], {"PDK_ROOT": None}), r"PDK_ROOT is not set: point it at the folder that holds the process kits"),
    ("kit_not_installed", lambda t: (["signoff", "switch"], {"PDK_ROOT": str(t)}), r"nokit: kit 'ihp-sg13g2' is not installed under PDK_ROOT="),
    ("tool_missing_magic", lambda t: (["signoff", "switch"], {"PATH": _path_without(t, "magic")}), r"tool 'magic' is not on PATH"),
    ("tool_missing_ngspice", lambda t: (["characterise", "switch"], {"PATH": _path_without(t, "ngspice")}), r"tool 'ngspice' is not on PATH"),
    ("spec_file_missing", lambda t: (["signoff", "switch", "--spec", str(t / "nospec.yaml")], {}), r"nospec\.yaml: the spec file does not exist"),
    ("cases_folder_is_a_file", lambda t: (["cases", "switch", "--folder", str(t / "a_file")], {}), r"--folder = .*a_file: .*is a file, not a folder"),
]


@pytest.mark.parametrize("make, message", [c[1:] for c in CLI_CASES], ids=[c[0] for c in CLI_CASES])
def test_bad_command_line_input(make, message, tmp_path, monkeypatch, capsys):
    (tmp_path / "a_file").write_text("not a folder\n")
    argv, env = make(tmp_path)
    for name, value in env.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    build = tmp_path / "build"
    if "--build" not in argv:
        argv = [*argv, "--build", str(build)]
    before = sorted(p.name for p in tmp_path.iterdir())
    assert main(argv) == 2
    err = capsys.readouterr().err
    assert len(__import__("re").findall(message, err)) == 1, err
    assert "Traceback" not in err
    assert sorted(p.name for p in tmp_path.iterdir()) == before, "a bad input created something"
    assert not build.exists()


def test_at_least_25_kinds_are_tested():
    kinds = {c[0] for c in CELL_CASES} | {c[0] for c in CLI_CASES}
    assert len(kinds) == len(CELL_CASES) + len(CLI_CASES) >= 25


def test_nothing_is_left_by_a_failed_check_in_the_checkout(tmp_path, monkeypatch, capsys):
    """A typo'd run does not wipe the last good build: the check comes before anything is touched."""
    build = tmp_path / "build"
    (build / "switch").mkdir(parents=True)
    (build / "switch" / "signoff.json").write_text("last good\n")
    monkeypatch.delenv("PYTHON_EXE")
    assert main(["signoff", "switch", "--build", str(build)]) == 2
    assert sorted(p.name for p in build.iterdir()) == ["switch"]
    assert (build / "switch" / "signoff.json").read_text() == "last good\n"
    assert os.listdir(build / "switch") == ["signoff.json"]
