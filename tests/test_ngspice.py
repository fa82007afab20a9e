import ctypes.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dalint.spice.ngspice import (
    NgSpice,
    SpiceError,
    instance,
    spice_number,
    stop_reached,
    transient_stop,
)

ROOT = Path(__file__).resolve().parents[1]

RC = [
    "* rc step",
    "v1 in 0 pwl(0 0 1p 1)",
    "r1 in out 1k",
    "c1 out 0 1p",
    ".end",
]

PULSE = [
    "* pulse edge",
    "v1 in 0 PULSE(0 1 1n 100p 100p 1 2)",
    "r1 in out 1k",
    "c1 out 0 10f",
]

# the two sources fight, so the operating point has no solution
SOURCE_LOOP = [
    "* source loop",
    "v1 a 0 1",
    "v2 a 0 2",
    "r1 a 0 1k",
]

# the exponential source runs away once the current step lifts the node
RUNAWAY = [
    "* runaway",
    "i1 0 a pwl(0 0 1n 0 1.01n 1m)",
    "b1 0 a i=1e-12*exp(v(a)*40)",
    "r1 a 0 1g",
    "c1 a 0 1p",
]


@pytest.fixture(scope="module")
def spice():
    return instance()


def crossing(times, values, level):
    index = int(np.argmax(values >= level))
    assert index > 0, "no rising crossing"
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def resident_kb():
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise AssertionError("no VmRSS in /proc/self/status")


# session
def test_second_instance_raises(spice):
    with pytest.raises(SpiceError, match="only one NgSpice"):
        NgSpice()
    assert instance() is spice


def test_missing_library_argument(tmp_path):
    with pytest.raises(SpiceError, match="libngspice missing"):
        NgSpice(str(tmp_path / "libngspice.so"))


def test_missing_library_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("DALINT_LIBNGSPICE", str(tmp_path / "libngspice.so"))
    with pytest.raises(SpiceError, match="DALINT_LIBNGSPICE"):
        NgSpice()


def test_library_not_found(monkeypatch):
    monkeypatch.delenv("DALINT_LIBNGSPICE", raising=False)
    monkeypatch.setattr(ctypes.util, "find_library", lambda name: None)
    with pytest.raises(SpiceError, match="not found"):
        NgSpice()


def test_single_thread(spice):
    assert os.environ["OMP_NUM_THREADS"] == "1"


def test_version(spice):
    assert re.fullmatch(r"ngspice-\d+", spice.version())


# RC step
def test_rc_step(spice):
    spice.load(RC)
    plot = spice.run("tran 10p 10n 0 10p")
    assert plot.startswith("tran")

    values = spice.vectors(["time", "v(out)"], plot)
    times = values["time"]
    assert times[-1] == pytest.approx(10e-9, abs=1e-18)
    level = np.interp(1e-9, times, values["v(out)"])
    assert level == pytest.approx(1 - math.exp(-1), rel=0.005, abs=0)
    spice.destroy_plots()


def test_title_only_end_added(spice):
    spice.load(RC[:-1])
    spice.run("op")
    assert spice.vector("v(in)")[0] == pytest.approx(0)
    spice.destroy_plots()


def test_alter_capacitor(spice):
    spice.load(RC)
    spice.alter("c1 = 2p")
    spice.run("tran 10p 10n 0 10p")
    times = spice.vector("time")
    output = spice.vector("v(out)")
    assert np.interp(2e-9, times, output) == pytest.approx(1 - math.exp(-1), rel=0.005, abs=0)
    assert np.interp(1e-9, times, output) == pytest.approx(1 - math.exp(-0.5), rel=0.005, abs=0)
    spice.destroy_plots()


def test_alter_pulse_edge(spice):
    spice.load(PULSE)
    measured = {}
    for ramp in (100e-12, 400e-12):
        spice.alter(f"@v1[pulse] = [ 0 1 1n {ramp} {ramp} 1 2 ]")
        spice.run("tran 1p 3n 0 10p")
        times = spice.vector("time")
        source = spice.vector("v(in)")
        middle = crossing(times, source, 0.5)
        slew = crossing(times, source, 0.9) - crossing(times, source, 0.1)
        assert middle == pytest.approx(1e-9 + 0.5 * ramp, abs=1e-13)
        assert slew == pytest.approx(0.8 * ramp, abs=1e-13)
        measured[ramp] = crossing(times, spice.vector("v(out)"), 0.5)
        spice.destroy_plots()
    assert measured[400e-12] - measured[100e-12] == pytest.approx(150e-12, abs=2e-12)


def test_alter_unknown_device(spice):
    spice.load(RC)
    with pytest.raises(SpiceError, match="no such device or model name c9"):
        spice.alter("c9 = 2p")
    with pytest.raises(SpiceError, match="no such parameter nosuch"):
        spice.alter("@c1[nosuch] = 1")


# garbled netlists
def test_unknown_subcircuit(spice):
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.load(["* bad", "v1 in 0 1", "x1 in out nosuch", ".end"])
    spice.load(RC)
    spice.run("op")
    spice.destroy_plots()


def test_resistor_without_value(spice):
    with pytest.raises(SpiceError, match="not a valid resistor"):
        spice.load(["* bad", "v1 in 0 1", "r1 in out", ".end"])


def test_unknown_model(spice):
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        spice.load(["* bad", "v1 in 0 1", "m1 out in 0 0 nomodel w=1u l=1u", ".end"])
    with pytest.raises(SpiceError):
        spice.run("op")


def test_garbled_load_input(spice):
    with pytest.raises(SpiceError, match="empty"):
        spice.load([])
    with pytest.raises(SpiceError, match="line break"):
        spice.load(["* bad", "r1 a 0 1\nr2 a 0 1"])


# vectors
def test_missing_vector(spice):
    spice.load(RC)
    plot = spice.run("tran 10p 1n 0 10p")
    with pytest.raises(SpiceError, match=re.escape("no vector v(nothere)")):
        spice.vector("v(nothere)")
    with pytest.raises(SpiceError, match="plot tran99"):
        spice.vector("v(out)", "tran99")
    with pytest.raises(SpiceError, match="nothere"):
        spice.vectors(["v(out)", "v(nothere)"], plot)
    spice.destroy_plots()


def test_complex_vector(spice):
    spice.load(RC)
    spice.run("ac dec 10 1k 1g")
    with pytest.raises(SpiceError, match="complex"):
        spice.vector("v(out)")
    spice.destroy_plots()


def test_vector_names(spice):
    spice.load(RC)
    plot = spice.run("op")
    assert set(spice.vector_names(plot)) == {"in", "out", "v1#branch"}
    with pytest.raises(SpiceError, match="no plot"):
        spice.vector_names("tran99")
    spice.destroy_plots()


# failed analyses
def test_source_loop_op(spice):
    spice.load(SOURCE_LOOP)
    with pytest.raises(SpiceError, match=re.escape("op simulation(s) aborted")):
        spice.run("op")


def test_source_loop_tran(spice):
    spice.load(SOURCE_LOOP)
    with pytest.raises(SpiceError, match="Timestep too small") as caught:
        spice.run("tran 1p 1n")
    assert "stored no time points" in str(caught.value)


def test_runaway_tran(spice):
    spice.load(RUNAWAY)
    with pytest.raises(SpiceError, match="before its stop time") as caught:
        spice.run("tran 1p 20n")
    assert "tran simulation(s) aborted" in str(caught.value)
    spice.destroy_plots()


def test_interrupted_tran(spice):
    spice.load(RC)
    spice.command("stop when time > 5n")
    try:
        with pytest.raises(SpiceError, match="before its stop time"):
            spice.run("tran 10p 10n 0 10p")
    finally:
        spice.command("delete all")
    spice.run("tran 10p 10n 0 10p")
    spice.destroy_plots()


def test_floating_node_warns(spice):
    spice.load(["* floating", "v1 a 0 1", "r1 a 0 1k", "c1 b c 1p"])
    spice.run("op")
    assert any("singular matrix" in line for line in spice.warnings)
    spice.destroy_plots()


def test_bad_commands(spice):
    with pytest.raises(SpiceError, match="no such command"):
        spice.command("foo bar")
    with pytest.raises(SpiceError, match="background"):
        spice.command("bg_run")
    with pytest.raises(SpiceError, match="single"):
        spice.command("op\nop")
    spice.load(RC)
    with pytest.raises(SpiceError, match="no stop time"):
        spice.run("tran 1p")


def test_command_longer_than_the_buffer_is_refused(spice):
    spice.load(RC)
    values = " ".join(["1e-09 1.8"] * 200)
    with pytest.raises(SpiceError, match="command of 1024 bytes, at most 1023 are read"):
        spice.command("alter @v1[pwl] = [ " + values[:1024 - len("alter @v1[pwl] = [  ]")] + " ]")
    spice.command("echo " + "x" * (1023 - len("echo ")))


# stop time rule
def test_stop_reached_limits():
    stop = 2e-9
    assert stop_reached(stop, stop)
    assert stop_reached(stop - 0.5e-18, stop)
    assert not stop_reached(stop - 2e-18, stop)
    assert not stop_reached(stop + 2e-18, stop)


def test_transient_stop():
    assert transient_stop("tran 1p 2n 0 1p") == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert transient_stop("TRAN 1p 2ns") == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert spice_number("1meg") == pytest.approx(1e6, rel=1e-6, abs=0)
    assert spice_number("1m") == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert spice_number("-2.5e-3u") == pytest.approx(-2.5e-9, rel=1e-6, abs=0)
    with pytest.raises(SpiceError):
        transient_stop("tran 1p")
    with pytest.raises(SpiceError):
        transient_stop("tran 1p abc")


# memory
def test_memory_flat(spice):
    spice.load(RC)
    for _ in range(5):
        spice.run("tran 10p 10n 0 10p")
        spice.vector("v(out)")
        spice.destroy_plots()

    start = resident_kb()
    for _ in range(200):
        spice.run("tran 10p 10n 0 10p")
        spice.vectors(["time", "v(out)"])
        spice.destroy_plots()
    assert resident_kb() - start < 20 * 1024


# exits run in their own process, because the session is dead afterwards
EXIT_SCRIPTS = {
    "quit": """
session.load(RC)
expect(lambda: session.command("quit"), "asked to exit")
expect(session.version, "asked to exit on quit")
""",
    "missing include": """
session.load(["* include", '.include "{missing}"', "r1 a 0 1k", ".end"])
""",
    "close": """
session.close()
expect(session.version, "closed")
""",
}


@pytest.mark.parametrize("case", sorted(EXIT_SCRIPTS))
def test_session_end(case, tmp_path):
    missing = tmp_path / "missing.spice"
    body = EXIT_SCRIPTS[case].replace("{missing}", str(missing))
    if case == "missing include":
        body = (
            "expect(lambda: " + body.strip() + ', "Could not find include file")\n'
            'expect(session.version, "cannot recover")\n'
        )
    script = (
        "from dalint.spice.ngspice import NgSpice, SpiceError\n"
        f"RC = {RC!r}\n"
        "def expect(call, text):\n"
        "    try:\n"
        "        call()\n"
        "    except SpiceError as error:\n"
        "        assert text in str(error), str(error)\n"
        "    else:\n"
        "        raise AssertionError('no SpiceError for ' + text)\n"
        "session = NgSpice()\n" + body + "print('done')\n"
    )
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-c", script],
        capture_output=True, text=True, env=environment, cwd=tmp_path, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().endswith("done")
