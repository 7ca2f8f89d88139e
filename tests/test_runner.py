import os
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from epred import kit
from epred.spice import runner
from epred.spice.runner import Run, SpiceError

CASES = Path(__file__).parent / "cases" / "runner"

# Output in the form ngspice 45 gives for a stage deck that reached its end.
CLEAN_STDOUT = """
Note: No compatibility mode selected!

Circuit: EPRED stage reference sg13g2_inv_1 A-Y typ_1p20V_25C

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 4013
t_in                =  5.650000e-11
t_mid               =  1.601342e-10
t_first             =  1.248807e-10
t_second            =  2.008925e-10
delay = 1.036342e-10
transition = 7.601180e-11
epred_done = 1
Note: Simulation executed from .control section
"""

IV_KEYS = dict(device="sg13_lv_nmos", section="mos_tt", temp=25.0, instances="x0 d0 g 0 b sg13_lv_nmos w=1e-6 l=1.3e-7",
               bulk_values="0 -0.3", drain_stop="1.2", step="0.025", low_drain="0.0125", held_values="-0.05",
               fine_step="0.0125", bulk_fit_values="0 -0.3", fit_band_drain_start="0.05", fit_band_drain_step="0.1",
               fit_band_gate_step="0.01", band_values="-0.1", band_drain_start="0.025", band_drain_stop="1.2",
               band_drain_step="0.05", band_gate_stop="0.9", band_gate_step="0.005", rail_values="0.2 -0.6",
               rail_start="-0.2", rail_stop="1.4", rail_step="0.05", swing_drains="0.05 1.2",
               swing_start="-0.3", zero_bulk="0", zero_drain_start="0.055", zero_drain_stop="0.095",
               zero_drain_step="0.005", zero_gate_stop="0.9", zero_gate_step="0.002", currents="vm0#branch")


def fake_ngspice(folder, stdout=CLEAN_STDOUT, stderr="", status=0, script=None):
    """An executable named ngspice that prints fixed text, placed first on PATH by the caller."""
    folder.mkdir(parents=True, exist_ok=True)
    body = script or (f"cat <<'EPRED_OUT'\n{stdout}\nEPRED_OUT\n"
                      f"cat >&2 <<'EPRED_ERR'\n{stderr}\nEPRED_ERR\n"
                      f"exit {status}\n")
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return path


@pytest.fixture
def fake(tmp_path, monkeypatch):
    folder = tmp_path / "bin"

    def install(**kwargs):
        fake_ngspice(folder, **kwargs)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install


# RENDER

def test_render_fills_every_field():
    text = runner.render("device_iv.sp", **IV_KEYS)
    assert "%{" not in text
    assert ".lib cornerMOSlv.lib mos_tt" in text
    assert "foreach vbs 0 -0.3" in text
    assert "wrdata iv_$vbs v(g) v(d) vm0#branch" in text
    assert "alter vd dc = 0.0125" in text and "wrdata low_$vbs v(g) v(d) vm0#branch" in text
    assert "foreach vbs -0.05" in text and "dc vd 0 1.2 0.0125 vg 0 1.2 0.0125" in text
    assert "dc vd 0.05 1.2 0.1 vg 0 0.9 0.01" in text and "wrdata fitband_$vbs v(g) v(d) vm0#branch" in text
    assert "foreach vbs -0.1" in text and "dc vd 0.025 1.2 0.05 vg 0 0.9 0.005" in text
    assert "wrdata band_$vbs v(g) v(d) vm0#branch" in text
    assert "foreach vbs 0.2 -0.6" in text and "dc vd -0.2 1.4 0.05 vg -0.2 1.4 0.05" in text
    assert "wrdata rail_$vbs v(g) v(d) vm0#branch" in text
    assert "foreach vds 0.05 1.2" in text and "dc vg -0.3 1.2 0.005" in text
    assert "wrdata swing_$vds v(g) v(d) vm0#branch" in text
    assert "alter vb dc = 0\ndc vd 0.055 0.095 0.005 vg 0 0.9 0.002\nwrdata zero v(g) v(d) vm0#branch" in text


def test_render_refuses_a_missing_field():
    values = dict(IV_KEYS)
    del values["currents"]
    with pytest.raises(SpiceError, match="device_iv.sp.*currents"):
        runner.render("device_iv.sp", **values)


# RUN DECK WITH A FAKE NGSPICE

def test_clean_run_returns_results(fake, tmp_path):
    fake()
    run = runner.run_deck("* deck\n.end\n", tmp_path / "run", expect=("delay", "Transition"))
    assert isinstance(run, Run)
    assert run.results["delay"] == pytest.approx(1.036342e-10, rel=1e-12)
    assert run.results["transition"] == pytest.approx(7.601180e-11, rel=1e-12)
    assert run.results["t_in"] == pytest.approx(5.65e-11, rel=1e-12)
    assert run.results["epred_done"] == 1
    assert (tmp_path / "run" / "ngspice.out").read_text().count("epred_done = 1") == 1


def test_run_is_set_up_in_its_own_folder(fake, tmp_path):
    script = (
        "[ -f .spiceinit ] && [ \"$1\" = -b ] && [ \"$2\" = deck.sp ] && grep -q 'marker line' deck.sp"
        " && echo 'setup_ok = 1'\n"
        "[ \"$PDK\" = ihp-sg13g2 ] && [ -n \"$PDK_ROOT\" ] && [ \"$OMP_NUM_THREADS\" = 1 ] && echo 'env_ok = 1'\n"
        "[ -e stale.txt ] || echo 'fresh_ok = 1'\n"
        "echo 'epred_done = 1'\n")
    fake(script=script)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("left from an earlier run\n")
    run = runner.run_deck("* marker line\n.end\n", folder, expect=("setup_ok", "env_ok", "fresh_ok"))
    assert run.folder == folder
    assert (folder / ".spiceinit").read_text() == kit.spiceinit().read_text()
    assert not (folder / "stale.txt").exists()


FAILURE_LINES = [
    'doAnalyses: TRAN:  Timestep too small; time = 2.13574e-10, timestep = 1.25e-22: trouble with node "xdut.net1"',
    "tran simulation(s) aborted",
    " meas tran t_mid when v(y)=0.6 fall=1 failed!",
    "Error: measure  t_mid  when(WHEN) : out of interval",
    "Error: no such vector nothere",
    "Error: RHS \"t_mid\" invalid",
    "Error on line 12 or its substitute:",
    "could not find a valid modelname",
]


@pytest.mark.parametrize("line", FAILURE_LINES)
@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_error_line_fails_the_run(fake, tmp_path, line, stream):
    # The measure lines and 'epred_done' are still printed after an abort, so only
    # the error line itself can tell that the run went wrong.
    if stream == "stdout":
        fake(stdout=CLEAN_STDOUT.replace("No. of Data Rows", line + "\nNo. of Data Rows"))
    else:
        fake(stderr=line)
    with pytest.raises(SpiceError, match="ngspice failed"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run", expect=("delay", "transition"))


def test_notes_and_warnings_pass(fake, tmp_path):
    fake(stderr="Note: Simulation executed from .control section\n"
                "Warning: vdd: no DC value, transient time 0 value used")
    run = runner.run_deck("* deck\n.end\n", tmp_path / "run", expect=("delay",))
    assert run.results["delay"] > 0


def test_missing_done_fails(fake, tmp_path):
    fake(stdout=CLEAN_STDOUT.replace("epred_done = 1\n", ""))
    with pytest.raises(SpiceError, match="did not reach its end"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run", expect=("delay",))


def test_done_other_than_one_fails(fake, tmp_path):
    fake(stdout=CLEAN_STDOUT.replace("epred_done = 1", "epred_done = 0"))
    with pytest.raises(SpiceError, match="did not reach its end"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run")


def test_missing_expected_result_fails(fake, tmp_path):
    fake(stdout=CLEAN_STDOUT.replace("transition = 7.601180e-11\n", ""))
    with pytest.raises(SpiceError, match="no result for transition"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run", expect=("delay", "transition"))


def test_nonzero_exit_fails(fake, tmp_path):
    fake(status=1)
    with pytest.raises(SpiceError, match="exit status 1"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run", expect=("delay",))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice not found"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run")


def test_slow_ngspice_inside_the_hang_limit_passes(fake, tmp_path, monkeypatch):
    fake(script="sleep 0.3\necho 'epred_done = 1'\n")
    monkeypatch.setattr(runner, "HANG_SECONDS", 2)
    assert runner.run_deck("* deck\n.end\n", tmp_path / "run").results == {"epred_done": 1.0}


def test_hung_ngspice_fails(fake, tmp_path, monkeypatch):
    fake(script="exec sleep 30\n")
    monkeypatch.setattr(runner, "HANG_SECONDS", 1)
    with pytest.raises(SpiceError, match="did not finish"):
        runner.run_deck("* deck\n.end\n", tmp_path / "run")


# RUN MANY

def test_run_many_keeps_job_order(fake, tmp_path):
    fake(script=(
        "if grep -q abort deck.sp; then echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-10' >&2; fi\n"
        "sed -n 's/^\\* value /result = /p' deck.sp\n"
        "echo 'epred_done = 1'\n"))
    decks = ["* value 1\n", "* value 2\n* abort\n", "* value 3\n", "* value 4\n* abort\n", "* value 5\n"]
    jobs = [(deck, tmp_path / f"job{index}", ("result",)) for index, deck in enumerate(decks)]
    runs = runner.run_many(jobs, workers=3)
    assert [type(r) for r in runs] == [Run, SpiceError, Run, SpiceError, Run]
    assert [r.results["result"] for r in runs if isinstance(r, Run)] == [1, 3, 5]
    assert [r.folder for r in runs if isinstance(r, Run)] == [tmp_path / "job0", tmp_path / "job2", tmp_path / "job4"]
    assert "job1" in str(runs[1]) and "job3" in str(runs[3])


def test_garbled_result_line_is_a_failed_job(fake, tmp_path):
    fake(script="if grep -q garble deck.sp; then echo 'delay = 1.2e-'; else echo 'delay = 1.2e-10'; fi\n"
                "echo 'epred_done = 1'\n")
    jobs = [("* clean\n", tmp_path / "a", ("delay",)), ("* garble\n", tmp_path / "b", ("delay",))]
    runs = runner.run_many(jobs, workers=2)
    assert isinstance(runs[0], Run)
    assert isinstance(runs[1], SpiceError)


# READ TABLE

def test_read_table_reads_wrdata_columns():
    table = runner.read_table(CASES / "iv_rows.txt")
    assert list(table) == ["v-sweep", "v(g)", "v(d)", "vm0#branch"]
    assert table["v(d)"].tolist() == [0.0, 0.025, 0.05]
    assert table["vm0#branch"][1] == pytest.approx(2.2198245136e-12, rel=1e-12)


@pytest.mark.parametrize("bad", [
    " 5.0000000000e-02  0.0000000000e+00  abc  1.0e-12 ",
    " 5.0000000000e-02  0.0000000000e+00  5.0000000000e-02 ",
    " 5.0000000000e-02  0.0000000000e+00  5.0000000000e-02  nan ",
    " 5.0000000000e-02  0.0000000000e+00  5.0000000000e-02  1.0e-12  7.0 ",
    "",
])
def test_read_table_refuses_a_garbled_line(tmp_path, bad):
    lines = (CASES / "iv_rows.txt").read_text().splitlines()
    lines[2] = bad
    path = tmp_path / "iv_0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match=f"{path}:3: garbled line"):
        runner.read_table(path)


@pytest.mark.parametrize("text", [None, "", " v-sweep  v(g)\n"])
def test_read_table_refuses_a_missing_or_empty_table(tmp_path, text):
    path = tmp_path / "iv_0"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=str(path)):
        runner.read_table(path)


# REAL NGSPICE

DIVIDER = """EPRED runner divider
vin in 0 1.2
r1 in mid 1k
r2 mid 0 3k

.control
op
let vmid = v(mid)
print vmid
echo "epred_done = 1"
.endc
.end
"""


def test_real_ngspice_runs_a_divider(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    run = runner.run_deck(DIVIDER, tmp_path / "divider", expect=("vmid",))
    assert run.results["vmid"] == pytest.approx(0.9, rel=1e-9)
    assert np.isclose(run.results["epred_done"], 1)
