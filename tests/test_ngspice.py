import os
import stat
import sys
import textwrap

import pytest

from hoiru import ngspice
from hoiru.waves import MeasurementError

STOP_LOG = ('doAnalyses: TRAN:  Timestep too small; time = 7.44407e-05, timestep = 1.25e-20: '
            'trouble with node "pd"\n\ntran simulation(s) aborted\n')
DECK = textwrap.dedent("""\
    Hoiru loop from power-down release
    .include spice/hoiru_analog.spice
    .include benches/edge_steps.spice
    Vdd vdd 0 {vdd}
    .control
    tran 10n 108u 0 1n
    wrdata loop.txt v(fptat)
    .endc
    .end
    """)

# A stand-in for ngspice: it stops on the step as the PSP NaN does while the deck's cap is in
# stop_caps, fails on a missing model when the deck asks for it, and otherwise writes its record.
FAKE = textwrap.dedent("""\
    #!{python}
    import re, sys
    deck = open(sys.argv[2]).read()
    cap = re.search(r"^tran \\S+ \\S+ \\S+ (\\S+)", deck, re.M).group(1)
    stops = re.search(r"^\\* stop_caps (.*)$", deck, re.M)
    if "* one_at_a_time" in deck:
        import os, time
        try:
            os.close(os.open("busy", os.O_CREAT | os.O_EXCL))
        except FileExistsError:
            print("Error: another deck is running")
            sys.exit(1)
        time.sleep(0.3)
        os.remove("busy")
    if "* missing_model" in deck:
        print("Error: unknown model sg13_lv_nmos")
        sys.exit(1)
    if stops and cap in stops.group(1).split():
        print("doAnalyses: TRAN:  Timestep too small; time = 3.87945e-05, timestep = 1.25e-21: "
              'trouble with node "pd"')
        sys.exit(1)
    open("loop.txt", "w").write("time v(fptat)\\n0 0\\n")
    print("No. of Data Rows : 2")
    """)


# STOP AND STEP CAP

def test_stop_time_read_from_log():
    assert ngspice.timestep_stop(STOP_LOG) == pytest.approx(7.44407e-05)


def test_clean_log_has_no_stop():
    assert ngspice.timestep_stop("No. of Data Rows : 171637\n") is None


def test_garbled_stop_time_fails():
    with pytest.raises(MeasurementError, match="unreadable stop"):
        ngspice.timestep_stop(STOP_LOG.replace("7.44407e-05", "7.44O07e-05"))


@pytest.mark.parametrize("line, cap", [("tran 10n 108u 0 1n", 1e-9), ("tran 10n 289u 0 0.5n", 0.5e-9),
                                       ("tran 10n 144u 0 2n uic", 2e-9), ("TRAN 10n 1m 0 250p", 250e-12)])
def test_step_cap(line, cap):
    assert ngspice.step_cap(DECK.replace("tran 10n 108u 0 1n", line)) == pytest.approx(cap)


@pytest.mark.parametrize("deck", [DECK.replace("tran 10n 108u 0 1n", "tran 10n 108u"),
                                  DECK.replace("tran 10n 108u 0 1n", ""),
                                  DECK + "tran 10n 20u 0 1n\n"])
def test_deck_without_one_capped_tran_fails(deck):
    with pytest.raises(MeasurementError, match="tran lines"):
        ngspice.step_cap(deck)


def test_halved_cap_rewrites_only_the_tran_line():
    halved = ngspice.with_step_cap(DECK, ngspice.step_cap(DECK) / 2)
    assert ngspice.step_cap(halved) == pytest.approx(0.5e-9)
    assert halved.replace("tran 10n 108u 0 0.5n", "tran 10n 108u 0 1n") == DECK


def test_stop_time_rewrites_only_the_tran_line():
    shorter = ngspice.with_stop_time(DECK, 80e-6)
    assert "tran 10n 80u 0 1n" in shorter
    assert ngspice.step_cap(shorter) == pytest.approx(1e-9)
    assert shorter.replace("tran 10n 80u 0 1n", "tran 10n 108u 0 1n") == DECK


def test_stop_time_of_a_deck_without_one_capped_tran_fails():
    with pytest.raises(MeasurementError, match="tran lines"):
        ngspice.with_stop_time(DECK.replace("tran 10n 108u 0 1n", "tran 10n 108u"), 80e-6)


# DECK FROM HEADER AND NETLIST

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt_1p20V_27C vdd=1.2\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    body = tmp_path / "loop.sp"
    body.write_text(DECK)
    return body


def test_compose_keeps_header_and_title(corner):
    lines = ngspice.compose(str(corner), "/project").splitlines()
    assert lines[0] == "Hoiru loop from power-down release"
    assert lines[1:5] == ["* tt_1p20V_27C vdd=1.2", ".lib models.lib mos_tt", ".temp 27", ".param vdd=1.2"]
    assert lines[5] == ".include /run/cells.spice"
    assert ".include /project/spice/hoiru_analog.spice" in lines
    assert ".include /project/benches/edge_steps.spice" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_sets_temperature_and_record(corner):
    lines = ngspice.compose(str(corner), "/project", "Loop at 85 C", 85.0, "trim_85C.txt").splitlines()
    assert lines[0] == "Loop at 85 C"
    assert [line for line in lines if line.startswith(".temp")] == [".temp 85"]
    assert "wrdata trim_85C.txt v(fptat)" in lines
    assert "wrdata loop.txt v(fptat)" not in lines


def test_compose_sets_supply(corner):
    lines = ngspice.compose(str(corner), "/project", vdd=1.08).splitlines()
    assert [line for line in lines if line.startswith(".param vdd")] == [".param vdd=1.08"]
    assert ".temp 27" in lines


def test_same_setting_composes_alike(corner, tmp_path, monkeypatch):
    at_85 = tmp_path / "header_85.spice"
    at_85.write_text("* tt_1p20V_27C temp=85\n.lib models.lib mos_tt\n.temp 85\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(at_85))
    own = ngspice.compose(str(corner), "/project")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    moved = ngspice.compose(str(corner), "/project", temp_c=85.0)
    assert own.splitlines()[2:] == moved.splitlines()[2:]
    assert own.splitlines()[1] != moved.splitlines()[1]


# RUNS AND THE ONE RERUN

def install_ngspice(tmp_path, monkeypatch, script):
    """Puts script on the PATH as ngspice and returns an empty work folder."""
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(script.format(python=sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return work


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    return install_ngspice(tmp_path, monkeypatch, FAKE)


def write_deck(work, name, extra=""):
    (work / f"{name}.sp").write_text(DECK.replace(".control", extra + ".control"))


def test_clean_run_is_not_repeated(fake_ngspice):
    write_deck(fake_ngspice, "loop")
    assert ngspice.run_decks(str(fake_ngspice), ["loop"]) == []
    assert (fake_ngspice / "loop.txt").exists()
    assert not (fake_ngspice / "loop.stop.log").exists()


def test_stop_runs_again_with_a_smaller_cap(fake_ngspice):
    write_deck(fake_ngspice, "loop", "* stop_caps 1n\n")
    notes = ngspice.run_decks(str(fake_ngspice), ["loop"])
    assert notes == ["loop: step too small at 38.79 us, run again with a 0.9 ns step cap"]
    assert "tran 10n 108u 0 0.9n" in (fake_ngspice / "loop.sp").read_text()
    assert "Timestep too small" in (fake_ngspice / "loop.stop1.log").read_text()
    assert "Data Rows" in (fake_ngspice / "loop.log").read_text()


def test_later_stops_run_with_the_larger_and_then_half_the_cap(fake_ngspice):
    write_deck(fake_ngspice, "loop", "* stop_caps 1n 0.9n 1.1n\n")
    notes = ngspice.run_decks(str(fake_ngspice), ["loop"])
    assert [note.split("with a ")[1] for note in notes] == ["0.9 ns step cap", "1.1 ns step cap",
                                                          "0.5 ns step cap"]
    assert "tran 10n 108u 0 0.5n" in (fake_ngspice / "loop.sp").read_text()
    assert (fake_ngspice / "loop.stop3.log").exists()


def test_only_the_stopped_deck_runs_again(fake_ngspice):
    write_deck(fake_ngspice, "trim_0C")
    write_deck(fake_ngspice, "trim_85C", "* stop_caps 1n\n")
    notes = ngspice.run_decks(str(fake_ngspice), ["trim_0C", "trim_85C"])
    assert [note.split(":")[0] for note in notes] == ["trim_85C"]
    assert "0 1n" in (fake_ngspice / "trim_0C.sp").read_text()


def test_stop_at_every_cap_gives_no_record(fake_ngspice):
    write_deck(fake_ngspice, "loop", "* stop_caps 1n 0.9n 1.1n 0.5n\n")
    with pytest.raises(MeasurementError, match="stopped on loop.sp at every step cap"):
        ngspice.run_decks(str(fake_ngspice), ["loop"])


def test_other_failure_is_not_repeated(fake_ngspice):
    write_deck(fake_ngspice, "loop", "* missing_model\n")
    with pytest.raises(MeasurementError, match="ngspice failed on loop.sp"):
        ngspice.run_decks(str(fake_ngspice), ["loop"])
    assert not (fake_ngspice / "loop.stop1.log").exists()


def test_one_job_runs_the_decks_one_at_a_time(fake_ngspice):
    for name in ("low", "nominal", "high"):
        write_deck(fake_ngspice, name, "* one_at_a_time\n")
    assert ngspice.run_decks(str(fake_ngspice), ["low", "nominal", "high"], jobs=1) == []


def test_decks_without_a_limit_run_at_once(fake_ngspice):
    # the probe of the stand-in sees the other deck running, so one of the two fails
    for name in ("low", "high"):
        write_deck(fake_ngspice, name, "* one_at_a_time\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        ngspice.run_decks(str(fake_ngspice), ["low", "high"])


def test_missing_deck_fails(fake_ngspice):
    with pytest.raises(MeasurementError, match="no such deck"):
        ngspice.run_decks(str(fake_ngspice), ["absent"])


def test_compose_adds_parameters_after_the_header(corner):
    lines = ngspice.compose(str(corner), "/project", params={"icore": 1.07e-7, "fptat": 474600.0}).splitlines()
    assert lines[5] == ".param icore=1.07e-07 fptat=474600"
    assert lines[6] == ".include /run/cells.spice"


# DECKS THAT ARE COMPARED

def test_compared_decks_end_with_the_smallest_cap(fake_ngspice):
    write_deck(fake_ngspice, "low")
    write_deck(fake_ngspice, "nominal", "* stop_caps 1n\n")
    write_deck(fake_ngspice, "high")
    ngspice.run_decks(str(fake_ngspice), ["low", "nominal", "high"])
    notes = ngspice.equal_caps(str(fake_ngspice), ["low", "nominal", "high"])
    assert [note.split(":")[0] for note in notes] == ["low", "high"]
    for name in ("low", "nominal", "high"):
        assert "tran 10n 108u 0 0.9n" in (fake_ngspice / f"{name}.sp").read_text()
    assert (fake_ngspice / "low.cap1.log").exists() and not (fake_ngspice / "nominal.cap1.log").exists()


def test_equal_caps_leave_the_decks_alone(fake_ngspice):
    for name in ("low", "high"):
        write_deck(fake_ngspice, name)
    ngspice.run_decks(str(fake_ngspice), ["low", "high"])
    assert ngspice.equal_caps(str(fake_ngspice), ["low", "high"]) == []
    assert not (fake_ngspice / "low.cap1.log").exists()


def test_a_stop_at_the_common_cap_moves_every_deck_again(fake_ngspice):
    write_deck(fake_ngspice, "low", "* stop_caps 0.9n\n")
    write_deck(fake_ngspice, "high", "* stop_caps 1n\n")
    ngspice.run_decks(str(fake_ngspice), ["low", "high"])
    ngspice.equal_caps(str(fake_ngspice), ["low", "high"])
    # low stopped at 0.9 ns and ended at 0.81 ns, so high follows it there
    for name in ("low", "high"):
        assert "tran 10n 108u 0 0.81n" in (fake_ngspice / f"{name}.sp").read_text()


def test_compared_deck_without_a_run_fails(fake_ngspice):
    write_deck(fake_ngspice, "low")
    with pytest.raises(MeasurementError, match="no such deck"):
        ngspice.equal_caps(str(fake_ngspice), ["low", "absent"])


# DC DECKS

FAKE_DC = textwrap.dedent("""\
    #!{python}
    import sys
    deck = open(sys.argv[2]).read()
    if "* crash" in deck:
        print("Error: no such vector")
        sys.exit(1)
    if "* stepping" in deck:
        print("Warning: Dynamic gmin stepping failed")
        print("Warning: source stepping failed")
    open("model_dc.txt", "w").write("i-sweep v(xdut.r)\\n5e-08 0.0577\\n")
    """)


@pytest.fixture
def fake_dc(tmp_path, monkeypatch):
    return install_ngspice(tmp_path, monkeypatch, FAKE_DC)


def test_clean_dc_run(fake_dc):
    (fake_dc / "model_dc.sp").write_text("Hoiru model DC\n.end\n")
    assert ngspice.run_dc(str(fake_dc), "model_dc") == []
    assert (fake_dc / "model_dc.txt").exists()


def test_dc_run_with_failed_stepping_fails(fake_dc):
    (fake_dc / "model_dc.sp").write_text("Hoiru model DC\n* stepping\n.end\n")
    with pytest.raises(MeasurementError, match="gmin stepping failed, see model_dc.log"):
        ngspice.run_dc(str(fake_dc), "model_dc")


def test_dc_run_that_crashes_fails(fake_dc):
    (fake_dc / "model_dc.sp").write_text("Hoiru model DC\n* crash\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed on model_dc.sp"):
        ngspice.run_dc(str(fake_dc), "model_dc")


def test_missing_dc_deck_fails(fake_dc):
    with pytest.raises(MeasurementError, match="no such deck"):
        ngspice.run_dc(str(fake_dc), "model_dc")
