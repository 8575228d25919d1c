import shutil
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from siamesebiquad.errors import MeasurementError, SimulationError
from siamesebiquad.spice import read_wrdata, run

CASES = Path(__file__).parent / "cases"
TRAN = CASES / "rc_tran.txt"
AC = CASES / "rc_ac.txt"
NAMES = ["v(in)", "v(out)"]


# wrdata from the RC case

def test_read_transient():
    data = read_wrdata(TRAN, NAMES)
    assert set(data) == {"scale", "v(in)", "v(out)"}
    assert data["scale"][0] == 0.0
    assert data["scale"][-1] == pytest.approx(4e-6)
    assert np.all(np.diff(data["scale"]) > 0)
    assert data["v(in)"].max() == pytest.approx(0.5, abs=1e-3)
    assert len(data["v(out)"]) == len(data["scale"])


def test_read_ac():
    data = read_wrdata(AC, NAMES, complex_data=True)
    corner = int(np.argmin(abs(data["scale"] - 1e6)))
    assert data["scale"][corner] == pytest.approx(1e6)
    assert data["v(out)"][corner] == pytest.approx(0.5 - 0.5j, abs=1e-4)
    assert np.all(data["v(in)"] == 1.0)


def test_header_names_ignore_case():
    data = read_wrdata(TRAN, ["V(IN)", "v(out)"])
    assert "V(IN)" in data


@pytest.mark.parametrize(
    "names, complex_data",
    [(["v(in)"], False), (["v(out)", "v(in)"], False), (["v(in)", "v(outx)"], False), (NAMES, True)],
)
def test_transient_header_mismatch(names, complex_data):
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(TRAN, names, complex_data)


def test_ac_read_as_real():
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(AC, NAMES)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def garble(tmp_path, source, change):
    lines = source.read_text().splitlines()
    change(lines)
    target = tmp_path / source.name
    target.write_text("\n".join(lines) + "\n")
    return target


def truncate_row(lines):
    lines[20] = " ".join(lines[20].split()[:-1])


def truncate_last_row(lines):
    lines[-1] = lines[-1][: len(lines[-1]) // 2]


def letters(lines):
    tokens = lines[30].split()
    tokens[1] = "1.2e-3x"
    lines[30] = " ".join(tokens)


def nan_token(lines):
    tokens = lines[30].split()
    tokens[2] = "nan"
    lines[30] = " ".join(tokens)


def wrong_header(lines):
    lines[0] = lines[0].replace("v(out)", "v(mid)")


def no_header(lines):
    del lines[0]


def header_only(lines):
    del lines[1:]


def empty(lines):
    lines.clear()


def second_block(lines):
    lines.extend(lines[:5])


@pytest.mark.parametrize(
    "change, words",
    [
        (truncate_row, "columns"),
        (truncate_last_row, "columns"),
        (letters, "not a number"),
        (nan_token, "non-finite"),
        (wrong_header, "header"),
        (no_header, "no header"),
        (header_only, "no data rows"),
        (empty, "empty"),
        (second_block, "not a number"),
    ],
    ids=lambda item: getattr(item, "__name__", ""),
)
def test_garbled_transient(tmp_path, change, words):
    with pytest.raises(MeasurementError, match=words):
        read_wrdata(garble(tmp_path, TRAN, change), NAMES)


def test_garbled_ac(tmp_path):
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(garble(tmp_path, AC, lambda lines: lines.__setitem__(4, lines[4].rsplit(None, 1)[0])), NAMES, True)


# ngspice runs

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def write_deck(folder, body):
    deck = folder / "probe.sp"
    deck.write_text(textwrap.dedent(body).lstrip())
    return deck


@needs_ngspice
def test_run_clean_deck(tmp_path):
    deck = write_deck(
        tmp_path,
        """
        divider probe
        vin in 0 dc 1
        r1 in out 1k
        r2 out 0 1k
        .control
        op
        print v(out)
        .endc
        .end
        """,
    )
    log = run(deck, tmp_path)
    assert "v(out) = 5.000000e-01" in log
    assert (tmp_path / "probe.log").is_file()


@needs_ngspice
@pytest.mark.parametrize(
    "command, words",
    [("wrdata probe.txt v(nowhere)", "no such vector"), ("print v(nowhere)", "not available")],
)
def test_run_refuses_missing_vector(tmp_path, command, words):
    deck = write_deck(
        tmp_path,
        f"""
        missing vector probe
        vin in 0 dc 1
        r1 in 0 1k
        .control
        op
        {command}
        .endc
        .end
        """,
    )
    with pytest.raises(SimulationError, match=words):
        run(deck, tmp_path)


FAKE = """\
#!{python}
import os, sys, time
log = sys.argv[sys.argv.index("-o") + 1]
mode = os.environ["FAKE_NGSPICE_MODE"]
if mode == "sleep":
    time.sleep(30)
if mode != "nolog":
    with open(log, "w") as stream:
        stream.write("cwd " + os.getcwd() + "\\n")
        stream.write("OMP_NUM_THREADS=" + os.environ.get("OMP_NUM_THREADS", "") + "\\n")
        stream.write(os.environ.get("FAKE_NGSPICE_LINE", "") + "\\n")
sys.exit(3 if mode == "fail" else 0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    # stands in for ngspice on PATH, so exit codes, hangs and log lines can be forced
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "ok")
    work = tmp_path / "work"
    work.mkdir()
    deck = work / "probe.sp"
    deck.write_text("probe\n.end\n")
    return deck, work, monkeypatch


def test_run_environment_and_folder(fake_ngspice):
    deck, work, _ = fake_ngspice
    log = run(deck, work)
    assert f"cwd {work}" in log
    assert "OMP_NUM_THREADS=1" in log


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 in out absent",
        "  error on line 12",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node out",
        "tran simulation(s) aborted",
        "Warning: singular matrix:  check node x",
        "Error: no such vector nowhere",
    ],
)
def test_run_refuses_log_line(fake_ngspice, line):
    deck, work, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_NGSPICE_LINE", line)
    with pytest.raises(SimulationError, match="line 3"):
        run(deck, work)


def test_run_accepts_warning(fake_ngspice):
    deck, work, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_NGSPICE_LINE", "Warning: vin: no DC value, transient time 0 value used")
    run(deck, work)


def test_run_refuses_exit_code(fake_ngspice):
    deck, work, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "fail")
    with pytest.raises(SimulationError, match="exited with code 3"):
        run(deck, work)


def test_run_refuses_missing_log(fake_ngspice):
    deck, work, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "nolog")
    with pytest.raises(SimulationError, match="no log"):
        run(deck, work)


def test_run_times_out(fake_ngspice):
    deck, work, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "sleep")
    with pytest.raises(SimulationError, match="did not finish"):
        run(deck, work, timeout_s=0.5)


def test_run_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\n.end\n")
    with pytest.raises(SimulationError, match="not on PATH"):
        run(deck, tmp_path)


def test_run_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        run(tmp_path / "absent.sp", tmp_path)
