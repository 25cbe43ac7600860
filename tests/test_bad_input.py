"""Bad input is refused early, and no tool half-writes a file."""

import hashlib
import os
import shutil
import subprocess
import sys
import time

import pytest

from godwit import ROOT, kits, size, startup

STANDIN = ROOT / "tests" / "cases" / "garbled_ngspice"
BUDGET = size.BUDGET.read_text()

# Seconds that an early refusal may take, with room for a loaded machine
EARLY = 30


def tracked():
    """{path: digest} of every file that git tracks in the worktree."""
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    digests = {}
    for name in names.decode().split("\0"):
        path = ROOT / name
        if name and path.is_file():
            digests[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


@pytest.fixture
def unchanged():
    """Fail the test where a tracked file changed while it ran."""
    before = tracked()
    yield
    after = tracked()
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    assert not changed, f"tracked files changed: {changed}"


@pytest.fixture
def garbled(tmp_path):
    """An environment whose ngspice finishes every deck and garbles what it writes."""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(STANDIN, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def run(*command, env=None, cwd=ROOT):
    """Run one entry point as a user would, and return what it did."""
    begin = time.monotonic()
    done = subprocess.run(list(command), cwd=cwd, env=env, capture_output=True, text=True, timeout=120)
    seconds = time.monotonic() - begin
    print(f"{' '.join(command)}: exit {done.returncode} in {seconds:.1f} s")
    print(done.stdout[-2000:], done.stderr[-2000:], sep="\n")
    assert "Traceback" not in done.stderr
    return done, seconds


def godwit(*arguments, env=None):
    return run(sys.executable, "-m", "godwit.cli", *arguments, env=env)


def module(name, *arguments, env=None):
    return run(sys.executable, "-m", name, *arguments, env=env)


# Budget

BUDGET_CASES = [
    ("unit_ua = 0.2", 'unit_ua = "half"', "bias.unit_ua", "'half'"),
    ('"100u", "1m"', '"100u", "ten"', "loads[3]", "'ten'"),
    ('"100u", "1m"', '"1m", "100u"', "loads", "'1m', '100u'"),
    ('"10u", "100u"', '"-10u", "100u"', "loads[1]", "'-10u'"),
    ("iload_ma = 4", "iload_ma = -4", "iload_ma", "-4"),
    ("unit_ua = 0.2", "unit_ua = -0.2", "bias.unit_ua", "-0.2"),
    ("highest_iq_ua = 9.5", "highest_iq_ua = -9.5", "bias.highest_iq_ua", "-9.5"),
    ("booster_idle_na = 10", 'booster_idle_na = "ten"', "bias.booster_idle_na", "'ten'"),
    ("strings = 4", "strings = 1.5", "divider.strings", "1.5"),
    ("ccp_share = 0.5", "ccp_share = 1.5", "compensation.ccp_share", "1.5"),
    ("largest_units = 16", "largest_units = 0", "compensation.largest_units", "0"),
    ('device = "nfet_03v3_nvt"', 'device = "nfet_nokit"', "limiter.device", "'nfet_nokit'"),
    ("length = 16\ngm_id = 16", "length = 0.01\ngm_id = 16", "role.sink.length", "0.01"),
    ("gm_id = 17\n", "gm_id = -17\n", "role.pair.gm_id", "-17"),
    ("margin = 1.3", "margin = 0.9", "pass.margin", "0.9"),
    ("widening = [1.0,", "widening = [0.5,", "limiter.widening[0]", "0.5"),
    ("MS1 = { device = \"nfet_01v8\", width = 1, length = 1, fingers = 1 }",
     "MS1 = { device = \"nfet_01v8\", width = 1, length = 1, fingers = 0.5 }", "fixed.MS1.fingers", "0.5"),
    ("CR = { units = 20 }", "CR = { units = -20 }", "fixed.CR.units", "-20"),
    ("CF = { units = 6 }", "CF = { units = 0 }", "fixed.CF.units", "0"),
    ("CR = { units = 20 }", 'CR = { units = 20 }\n\n[[crossing]]\nname = "tt_hot"\nprocess = "tt"\nvdd = 1.7\n'
     'temp = "hot"\n', "crossing 'tt_hot' temp", "'hot'"),
]


@pytest.mark.parametrize("old, new, key, value", BUDGET_CASES, ids=[case[2] for case in BUDGET_CASES])
def test_a_bad_budget_value_is_named_before_any_work(tmp_path, unchanged, old, new, key, value):
    assert old in BUDGET
    path = tmp_path / "budget.toml"
    path.write_text(BUDGET.replace(old, new, 1))
    done, seconds = godwit("size", "--budget", str(path), "--write", "--report", str(ROOT / "doc" / "sky130" /
                                                                                     "sizing.md"))
    assert done.returncode == 1
    lines = [line for line in done.stderr.splitlines() if key in line]
    assert lines, f"no line names {key}"
    assert str(path) in lines[0] and value in lines[0]
    assert "passives.json" not in done.stderr
    assert seconds < EARLY


def test_every_bad_value_of_a_budget_gets_its_own_line(tmp_path, unchanged):
    path = tmp_path / "budget.toml"
    path.write_text(BUDGET.replace("unit_ua = 0.2", "unit_ua = -0.2").replace("iload_ma = 4", 'iload_ma = "4"'))
    done, _ = godwit("size", "--budget", str(path))
    assert done.returncode == 1
    assert len([line for line in done.stderr.splitlines() if line.startswith(f"size: {path}: ")]) == 2


def test_the_committed_budget_passes_its_checks():
    assert size.budget_problems(size.load_budget(), size.passives.conditions()) == []


# Sizing targets

def test_a_folder_without_schematics_leaves_the_report_alone(tmp_path, unchanged):
    report = tmp_path / "sizing.md"
    shutil.copy(ROOT / "doc" / "sky130" / "sizing.md", report)
    before = report.read_bytes()
    (tmp_path / "empty").mkdir()
    done, seconds = godwit("size", "--write", "--report", str(report), "--schematics", str(tmp_path / "empty"))
    assert done.returncode == 1
    assert str(tmp_path / "empty") in done.stderr and "no schematic" in done.stderr
    assert report.read_bytes() == before
    assert seconds < EARLY


def test_a_report_without_markers_is_refused_before_the_run(tmp_path, unchanged):
    report = tmp_path / "sizing.md"
    report.write_text("# Sizing\n\nNo markers here.\n")
    done, seconds = godwit("size", "--write", "--report", str(report))
    assert done.returncode == 1
    assert str(report) in done.stderr and "sizing report: begin" in done.stderr
    assert report.read_text() == "# Sizing\n\nNo markers here.\n"
    assert seconds < EARLY


# Start-up study

def test_a_missing_netlist_stops_the_start_up_study(tmp_path, unchanged):
    missing = tmp_path / "none.spice"
    for write in ([], ["--write"]):
        done, seconds = module("godwit.startup", "--netlist", str(missing), "--work", str(tmp_path / "work"),
                               *write)
        assert done.returncode != 0
        assert f"{missing}: no such netlist" in done.stderr
        assert seconds < EARLY


@pytest.mark.parametrize("write", [[], ["--write"]], ids=["read", "write"])
def test_garbled_start_up_runs_fail_and_write_nothing(tmp_path, unchanged, garbled, write):
    done, seconds = module("godwit.startup", "--jobs", "4", "--work", str(tmp_path / "work"), *write, env=garbled)
    runs = len(kits.corners()) * len(startup.RAMPS) * len(startup.LOADS)
    assert done.returncode == 1
    assert f"{runs} runs, {runs} misses" in done.stdout
    assert "unreadable line" in done.stderr or "values under" in done.stderr
    if write:
        assert "left as they were" in done.stderr
    assert seconds < EARLY


# Table plots

@pytest.mark.parametrize("damage", ["cut", "missing"])
def test_a_bad_table_leaves_every_plot_alone(tmp_path, unchanged, damage):
    tables = tmp_path / "tables"
    for kit in kits.KITS.values():
        (tables / kit.name).mkdir(parents=True)
        for name in kit.devices:
            (tables / kit.name / f"{name}.npz").symlink_to(ROOT / "tables" / kit.name / f"{name}.npz")
    victim = tables / "sky130" / "pfet_01v8_lvt.npz"
    victim.unlink()
    if damage == "cut":
        victim.write_bytes((ROOT / "tables" / "sky130" / "pfet_01v8_lvt.npz").read_bytes()[:20000])
    out = tmp_path / "plots"
    shutil.copytree(ROOT / "doc" / "tables", out)
    before = {path.name: path.read_bytes() for path in out.iterdir()}
    done, seconds = module("godwit.plots", "--tables", str(tables), "--out", str(out))
    assert done.returncode == 1
    assert str(victim) in done.stderr
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before
    assert seconds < EARLY


# Device tables and the other studies

def test_a_failed_sweep_writes_no_table(tmp_path, unchanged, garbled):
    out = tmp_path / "tables"
    done, seconds = godwit("tables", "--kit", "sky130", "--device", "nfet_01v8", "--jobs", "2", "--out", str(out),
                           "--work", str(tmp_path / "work"), env=garbled)
    assert done.returncode != 0
    assert "values under" in done.stderr or "unreadable" in done.stderr
    assert not list(out.rglob("*.npz")) and not list(out.rglob(".*"))
    assert seconds < EARLY


def test_garbled_passive_runs_leave_the_passive_table_alone(unchanged, garbled):
    done, seconds = module("godwit.passives", env=garbled)
    assert done.returncode == 1
    assert "ngspice printed no value" in done.stderr
    assert seconds < EARLY


def test_garbled_agreement_runs_leave_the_document_alone(tmp_path, unchanged, garbled):
    page = tmp_path / "agreement.md"
    shutil.copy(ROOT / "doc" / "agreement.md", page)
    before = page.read_bytes()
    done, seconds = module("godwit.agreement", "--write", str(page), "--work", str(tmp_path / "work"), env=garbled)
    assert done.returncode != 0
    assert "gain_db = garbled is not a number" in done.stderr
    assert page.read_bytes() == before
    assert seconds < EARLY


@pytest.mark.parametrize("check", ["soa", "headroom"])
def test_garbled_soa_runs_fail(tmp_path, unchanged, garbled, check):
    done, seconds = godwit(check, "--work", str(tmp_path / "work"), env=garbled)
    assert done.returncode != 0
    assert "values under" in done.stderr or "unreadable" in done.stderr
    assert seconds < EARLY


# Worker counts

JOBS = [("godwit.cli", "soa"), ("godwit.cli", "headroom"), ("godwit.cli", "tables"), ("godwit.startup",),
        ("godwit.agreement",)]


@pytest.mark.parametrize("count", ["0", "-1", "two"])
@pytest.mark.parametrize("entry", JOBS, ids=[" ".join(entry) for entry in JOBS])
def test_jobs_below_one_is_a_usage_error(unchanged, entry, count):
    done, seconds = module(*entry, f"--jobs={count}")
    assert done.returncode == 2
    assert "error: argument --jobs" in done.stderr and count in done.stderr
    assert seconds < EARLY


# Kits that are not on the machine

@pytest.mark.parametrize("target", ["netlist", "layout", "size", "signoff"])
def test_make_names_a_missing_kit_folder(unchanged, target):
    done, seconds = run("make", target, "PDK=nokit")
    assert done.returncode != 0
    assert "no kit folder /opt/pdk/nokit under PDK_ROOT" in done.stderr
    assert "xschem" not in done.stdout and "magic" not in done.stdout
    assert seconds < EARLY


@pytest.mark.parametrize("target", ["agreement-netlist", "tables"])
def test_make_names_a_missing_kit_root(tmp_path, unchanged, target):
    done, seconds = run("make", target, f"PDK_ROOT={tmp_path / 'nokit'}")
    assert done.returncode != 0
    assert f"no kit folder {tmp_path / 'nokit' / 'sky130A'} under PDK_ROOT" in done.stderr
    assert seconds < EARLY


@pytest.mark.parametrize("entry", [("godwit.cli", "tables", "--kit", "nokit"), ("godwit.agreement", "--kit", "nokit")],
                         ids=["tables", "agreement"])
def test_an_unknown_kit_is_named(unchanged, entry):
    done, seconds = module(*entry)
    assert done.returncode != 0
    assert "no process kit 'nokit' on this machine" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert seconds < EARLY


def test_a_kit_folder_missing_under_pdk_root_is_named(tmp_path, unchanged):
    missing = tmp_path / "nokit"
    environment = dict(os.environ, PDK_ROOT=str(missing))
    for entry in (("godwit.agreement", "--kit", "sky130"), ("godwit.cli", "soa"), ("godwit.startup",)):
        done, seconds = module(*entry, env=environment)
        assert done.returncode != 0
        assert f"no folder {missing / 'sky130A'} under PDK_ROOT" in done.stderr
        assert seconds < EARLY
