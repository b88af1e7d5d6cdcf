"""Command-line exit codes: any miss in sign-off or the corner sweep is a non-zero exit."""

import odemux.flow
from odemux.cli import main


def _report(passed: bool) -> dict:
    return {
        "cell": "switch",
        "top": "odemux_switch",
        "drc": {"errors": 0 if passed else 1},
        "lvs": {"match": True},
        "rows": [{"row": "switch.ron", "corner": "tt_typ_3.3V_27C", "view": "extracted", "value": 80.0 if passed else 100.5,
                  "limit": 100, "margin": 20.0 if passed else -0.5, "pass": passed}],
        "problems": [] if passed else ["DRC: 1 errors {'M1.b': 1}", "switch.ron at tt_typ_3.3V_27C (extracted): missed and not on the unmet list"],
        "pass": passed,
    }


def test_signoff_exit_codes(monkeypatch, tmp_path, capsys):
    for passed, code in ((True, 0), (False, 1)):
        monkeypatch.setattr(odemux.flow, "run_signoff", lambda *a, p=passed: _report(p))
        assert main(["--build", str(tmp_path), "signoff", "switch", "--no-datasheet"]) == code
        out = capsys.readouterr().out
        assert ("signoff PASS" in out) is passed and ("FAIL: DRC: 1 errors" in out) is not passed
        assert ("100.50 ohm" in out and "MISSED" in out) is not passed


def test_corners_exit_code_on_a_miss(monkeypatch, tmp_path, capsys):
    report = dict(_report(False), set="full", corners=135)
    monkeypatch.setattr(odemux.flow, "run_corners", lambda *a: report)
    assert main(["--build", str(tmp_path), "corners", "switch"]) == 1
    assert "135 corners: FAIL" in capsys.readouterr().out


def test_unmet_list_printout(monkeypatch, capsys):
    import odemux.spec

    monkeypatch.setattr(odemux.spec, "unmet_entries", lambda: [{"row": "switch.isolation", "corner": "all", "reason": "shunt too small"}])
    assert main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert "1 figure(s) not yet met" in out and "switch.isolation at all: shunt too small" in out
