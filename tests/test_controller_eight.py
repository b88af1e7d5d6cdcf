"""The eight-channel controller (the eight-channel option's ring): `odemux signoff controller` with
a params file of eight channels builds, routes and signs it off at a slot of 1 / (8 x 250 kHz);
every controller row is met at every level. The channel's four-slot bench runs the spec's
four-channel multiplex point, so it is not run here, and the report says why."""

from __future__ import annotations

import pytest

from conftest import signed_off

WORKERS = "4"


@pytest.fixture(scope="module")
def eight(tmp_path_factory):
    folder = tmp_path_factory.mktemp("eight")
    params = folder / "eight.params.yaml"
    params.write_text("channels: 8\n")
    return signed_off(folder / "build", "controller", WORKERS, "--params", str(params))


def test_eight_slots_walk_in_order_at_every_level(eight):
    report, folder = eight
    assert report["pass"] and report["period_ns"] == 500.0
    assert report["pins"] == ["clk", "rst_n", *(f"sel[{k}]" for k in range(8)), "VDD", "VSS"]
    assert report["cells"]["sg13g2_dfrbpq_1"] == 8 and report["lvs"]["match"] and report["drc"]["errors"] == 0
    rows = [r for r in report["rows"] if r["row"] in ("controller.one_hot_misses", "controller.order_misses", "controller.reset_misses")]
    assert {(r["corner"], r["view"]) for r in rows} == {("ideal", "rtl"), ("ideal", "gate"), ("typ", "transistor"), ("slow", "transistor"),
                                                        ("fast", "transistor")}
    assert all(r["value"] == 0 for r in rows)
    assert "create_clock -name clk -period 500 [get_ports clk]" in (folder / report["files"]["sdc"]).read_text()


def test_the_channel_bench_is_not_run_and_the_report_says_why(eight):
    report, _ = eight
    assert report["channel_driven"]["run"] is False and "four" not in report["channel_driven"]["reason"]
    assert "4 channels" in report["channel_driven"]["reason"] and "8" in report["channel_driven"]["reason"]
    assert not [r for r in report["rows"] if r["row"].startswith("channel.")]
