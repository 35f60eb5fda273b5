import json
import os
import sys

import pytest

from jacmod import segmented, selftest
from jacmod.test_frame import serial, table, write

# Stand-in for ngspice: by the options label of the deck (so_LABEL.txt),
# copies a finished table, a table cut short, or a garbled frame, or stops.
NGSPICE_STAND_IN = """#!{python}
import json, os, re, shutil, sys
here = os.path.dirname(os.path.abspath(__file__))
deck = open(sys.argv[-1]).read()
label = re.search(r"wrdata so_(\\w+)\\.txt", deck).group(1)
with open(os.path.join(here, "calls.txt"), "a") as calls:
    calls.write(label + "\\n")
shutil.copy(sys.argv[-1], os.path.join(here, sys.argv[-1]))
action = json.load(open(os.path.join(here, "actions.json")))[label]
if action == "stop":
    print("doAnalyses: TRAN:  Timestep too small")
    sys.exit(1)
shutil.copy(os.path.join(here, action + ".txt"), "so_" + label + ".txt")
"""

BODY = """JACMOD self-test stand-in
vdda vdda_src 0 {vdd}
.include sources.spice
.model controller d_cosim simulation="$ROOT/build/cosim/jacmod_test.so" delay=0.3n
.ic v(xdut.out1p)=0.6
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(NGSPICE_STAND_IN.format(python=sys.executable))
    script.chmod(0o755)

    # a frame of counts 40 and 57 (difference 17), past the stop time
    bits = serial(40, 57, 1, lead=300, hold=6)
    write(tools / "finished.txt", *table(bits, step=selftest.STOP_S / 8000))
    write(tools / "garbled.txt", *table(serial(40, 57, 0, lead=300, hold=6), step=selftest.STOP_S / 8000))
    lines = (tools / "finished.txt").read_text().splitlines()
    (tools / "short.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")

    body = tmp_path / "selftest.sp"
    body.write_text(BODY)
    (tmp_path / "sources.spice").write_text("* sources\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))

    def start(loose, tight=None):
        actions = {"loose": loose}
        if tight:
            actions["tight"] = tight
        (tools / "actions.json").write_text(json.dumps(actions))
        status = selftest.main([str(body), "--ngspice", str(script)])
        called = (tools / "calls.txt").read_text().split() if (tools / "calls.txt").exists() else []
        return status, called, tools

    return start


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))


def test_loose_run_that_finishes_is_decoded(bench, capsys):
    status, called, tools = bench("finished")
    assert status == 0
    assert called == ["loose"]
    found = figures(capsys.readouterr().out)
    assert found["count_a"] == "40" and found["count_b"] == "57"
    assert found["count_difference"] == "17" and found["pass"] == "1"
    assert found["tight_options_needed"] == "0"
    assert "loose_seconds" in found and "tight_seconds" not in found


def test_loose_stop_reruns_with_tight_options(bench, capsys):
    status, called, tools = bench("stop", "finished")
    assert status == 0
    assert called == ["loose", "tight"]
    found = figures(capsys.readouterr().out)
    assert found["count_difference"] == "17"
    assert found["tight_options_needed"] == "1"
    assert "loose_seconds" in found and "tight_seconds" in found
    assert f".option {segmented.LOOSE}" in (tools / "selftest_loose.sp").read_text().splitlines()
    assert f".option {segmented.TIGHT}" in (tools / "selftest_tight.sp").read_text().splitlines()


def test_table_cut_short_counts_as_a_stop(bench, capsys):
    status, called, _ = bench("short", "finished")
    assert status == 0
    assert called == ["loose", "tight"]


def test_both_runs_stopping_fails(bench, capsys):
    status, called, _ = bench("stop", "short")
    assert status == 1
    assert called == ["loose", "tight"]
    captured = capsys.readouterr()
    assert "count_difference" not in captured.out
    assert "both" in captured.err


def test_garbled_frame_fails(bench, capsys):
    status, called, _ = bench("garbled")
    assert status == 1
    assert called == ["loose"]
    assert "count_difference" not in capsys.readouterr().out


def test_deck(tmp_path):
    body = tmp_path / "selftest.sp"
    body.write_text(BODY)
    text = selftest.deck(str(body), ["/h.spice", "/n.spice"], segmented.TIGHT, "tight", root="/project")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert f".include {tmp_path / 'sources.spice'}" in lines
    assert '.model controller d_cosim simulation="/project/build/cosim/jacmod_test.so" delay=0.3n' in lines
    assert ".ic v(xdut.out1p)=0.6" in lines
    assert f".option {segmented.TIGHT}" in lines
    assert "tran 2e-08 0.0006241234" in lines
    assert "wrdata so_tight.txt v(clk) v(so) v(vdda) v(vddd)" in lines
    assert lines[-1] == ".end"


def test_bench_with_its_own_options_is_refused(tmp_path, monkeypatch, capsys):
    body = tmp_path / "selftest.sp"
    body.write_text(BODY.replace(".end", ".option reltol=1e-4\n.end"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    assert selftest.main([str(body), "--ngspice", "false"]) == 1


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert selftest.main(["benches/selftest.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_end_of_record_is_the_last_grid_point(tmp_path):
    # linearize ends on the 20 ns grid, at 624.12 us for a 624.1234 us stop
    path = tmp_path / "so.txt"
    for last, reached in [(624.12e-6, True), (624.1234e-6, True), (624.10e-6, False), (600e-6, False)]:
        path.write_text(f"time v(clk)\n0 0\n{last - 20e-9:.10e} 1.2\n{last:.10e} 1.2\n")
        assert selftest.reached_end(path) == reached, last
    path.write_text("time v(clk)\n")
    assert not selftest.reached_end(path)
    assert not selftest.reached_end(tmp_path / "none.txt")
