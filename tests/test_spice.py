from concurrent.futures import Executor, ThreadPoolExecutor

import pytest

from reusablewellsizer import spice
from reusablewellsizer.spice import Run, SpiceError, run_batch


def divider(control="", top="", lower="r2 out 0 2k"):
    return (f"divider\n{top}v1 in 0 1.2\nr1 in out 1k\n{lower}\n"
            f".control\nop\nlet vo = v(out)\nprint vo\n{control}.endc\n.end\n")


SWEEP = "dc v1 0 1.2 0.1\nmeas dc vmid find v(out) at=0.6\nwrdata sweep.txt v(out)\n"


class Refusing(Executor):
    def submit(self, *args, **kwargs):
        raise AssertionError("a run was submitted")


@pytest.fixture
def threads():
    with ThreadPoolExecutor(max_workers=2) as executor:
        yield executor


def test_divider(tmp_path):
    # 1.2 V over r1 = 1k and r2 = 2k: vo = 1.2 * 2/(1 + 2) = 0.8 V
    # swept to v1 = 0.6 V: vmid = 0.6 * 2/3 = 0.4 V
    run = Run("divider", divider(SWEEP), measures=("vo", "VMID"), files=("sweep.txt",))
    result = run_batch([run], tmp_path, workers=1)["divider"]
    assert result.values["vo"] == pytest.approx(0.8, rel=1e-9)
    assert result.values["vmid"] == pytest.approx(0.4, rel=1e-6)
    assert result.folder == tmp_path / "divider" and not result.cached
    assert (result.folder / "run.sp").read_text() == run.deck
    assert (result.folder / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    assert "vo = 8.0000000000e-01" in (result.folder / "run.log").read_text()


def test_two_runs_on_a_thread_pool(tmp_path, threads):
    # r2 = 1k: vo = 1.2 * 1/(1 + 1) = 0.6 V, against 0.8 V with r2 = 2k
    runs = [Run("high", divider(), ("vo",)), Run("low", divider(lower="r2 out 0 1k"), ("vo",))]
    results = run_batch(runs, tmp_path, executor=threads)
    assert list(results) == ["high", "low"]
    assert results["high"].values["vo"] == pytest.approx(0.8, rel=1e-9)
    assert results["low"].values["vo"] == pytest.approx(0.6, rel=1e-9)


def test_netlist_measures(tmp_path, threads):
    # v(out) = 2/3 * v1: vmid = 2/3 * 0.6 = 0.4 V at v1 = 0.6 V
    # v(out) passes 0.1 V at v1 = 0.15 V and 0.3 V at v1 = 0.45 V, so tspan = 0.45 - 0.15 = 0.3 V
    deck = ("netlist\nv1 in 0 1.2\nr1 in out 1k\nr2 out 0 2k\n.dc v1 0 1.2 0.05\n.meas dc vmid find v(out) at=0.6\n"
            ".meas dc tspan trig v(out) val=0.1 rise=1 targ v(out) val=0.3 rise=1\n.end\n")
    values = run_batch([Run("netlist", deck, ("vmid", "tspan"))], tmp_path, executor=threads)["netlist"].values
    assert values["vmid"] == pytest.approx(0.4, rel=1e-6)
    assert values["tspan"] == pytest.approx(0.3, rel=1e-6)


INF = "let big = vo * 1e308 * 1e308\n"


@pytest.mark.parametrize("top, control, measures, files, reason", [
    ("", "dc v1 0 1.2 0.1\nmeas dc vtop find v(out) when v(out)=5\n", ("vtop",), (), "failed!"),
    (".include /nonexistent/absent.spice\n", "", ("vo",), (), "could not find include file"),
    ("m1 out in 0 0 nofet w=1u l=1u\n", "", ("vo",), (), "error on line"),
    ("r3 in out\n", "", ("vo",), (), "not a valid resistor instance line"),
    ("", INF + "let vnan = big - big\nprint vnan\n", ("vnan",), (), "vnan = -nan is not a finite"),
    ("", INF + "print big\n", ("vo",), (), "big = inf is not a finite"),
    ("", "let vc = sqrt(-1)\nprint vc\n", ("vc",), (), "not a number"),
    ("", "let vo = 1\nprint vo\n", ("vo",), (), "twice"),
    ("", "", ("vo", "vmissing"), (), "vmissing was never printed"),
    ("", "", ("vo",), ("sweep.txt",), "sweep.txt was not written"),
    ("", "wrdata nowhere/sweep.txt v(out)\n", ("vo",), ("nowhere/sweep.txt",), "no such file or directory"),
    ("", "shell touch empty.txt\n", ("vo",), ("empty.txt",), "empty.txt is empty"),
], ids=["failed_measure", "missing_include", "unknown_model", "ignored_line", "nan", "inf", "complex",
        "printed_twice", "never_printed", "file_not_written", "file_in_missing_folder", "empty_file"])
def test_failures_raise(tmp_path, threads, top, control, measures, files, reason):
    runs = [Run("good", divider(), ("vo",)), Run("bad", divider(control, top), measures, files)]
    with pytest.raises(SpiceError) as caught:
        run_batch(runs, tmp_path, executor=threads)
    message = str(caught.value)
    assert message.startswith("bad: ") and reason in message.lower() and "\n" not in message


def test_limit_by_count(tmp_path):
    runs = [Run(f"divider{index}", divider(), ("vo",)) for index in range(3)]
    assert len(run_batch(runs[:2], tmp_path / "at", workers=2, limit=2)) == 2
    with pytest.raises(SpiceError, match="3 runs .* limit of 2"):
        run_batch(runs, tmp_path / "past", workers=2, limit=2)
    assert not (tmp_path / "past").exists()


def test_time_out(tmp_path):
    deck = "slow\nv1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n.control\ntran 1p 1m 0 1p\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="^slow: no result within the time-out of 1 s"):
        run_batch([Run("slow", deck)], tmp_path, workers=1, timeout=1)


@pytest.mark.parametrize("name", ["", "..", "a/b", "a b"])
def test_bad_run_names(name):
    with pytest.raises(SpiceError):
        Run(name, divider())


def test_duplicate_names_and_title(tmp_path):
    with pytest.raises(SpiceError, match="share"):
        run_batch([Run("twin", divider()), Run("twin", divider())], tmp_path, executor=Refusing())
    with pytest.raises(SpiceError, match="title"):
        Run("untitled", ".include /nonexistent/absent.spice\n" + divider())


def test_missing_ngspice(tmp_path, monkeypatch, threads):
    monkeypatch.setenv("PATH", str(tmp_path))
    spice.ngspice_version.cache_clear()
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.ngspice_version()
    with pytest.raises(SpiceError, match="^divider: ngspice is not on PATH"):
        run_batch([Run("divider", divider(), ("vo",))], tmp_path, executor=threads)


def test_cache_hit(tmp_path):
    run = Run("divider", divider(SWEEP), ("vo", "vmid"), ("sweep.txt",))
    first = run_batch([run], tmp_path / "first", workers=1, cache=tmp_path / "cache")["divider"]
    second = run_batch([run], tmp_path / "second", executor=Refusing(), cache=tmp_path / "cache")["divider"]
    assert not first.cached and second.cached
    assert second.values == first.values and second.values["vo"] == pytest.approx(0.8, rel=1e-9)
    assert second.folder == tmp_path / "second" / "divider"
    assert (second.folder / "sweep.txt").read_text() == (first.folder / "sweep.txt").read_text()


def test_changed_include_runs_again(tmp_path, threads):
    lower = tmp_path / "lower.spice"
    lower.write_text("* lower resistor\nr2 out 0 2k\n")
    run = Run("divider", divider(lower=f".include {lower}"), ("vo",))
    key = spice.cache_key(run.deck, tmp_path)
    first = run_batch([run], tmp_path / "work", executor=threads, cache=tmp_path / "cache")["divider"]

    # r2 = 1k: vo = 1.2 * 1/(1 + 1) = 0.6 V
    lower.write_text("* lower resistor\nr2 out 0 1k\n")
    assert spice.cache_key(run.deck, tmp_path) != key
    second = run_batch([run], tmp_path / "work", executor=threads, cache=tmp_path / "cache")["divider"]
    third = run_batch([run], tmp_path / "work", executor=Refusing(), cache=tmp_path / "cache")["divider"]
    assert (first.cached, second.cached, third.cached) == (False, False, True)
    assert first.values["vo"] == pytest.approx(0.8, rel=1e-9)
    assert second.values["vo"] == pytest.approx(0.6, rel=1e-9)
    assert third.values["vo"] == pytest.approx(0.6, rel=1e-9)


def test_nested_include_changes_key(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "outer.spice").write_text(".include inner.spice\n")
    inner = tmp_path / "models" / "inner.spice"
    inner.write_text(".param lower=2k\n")
    deck = divider(top=f".include \"{tmp_path / 'models' / 'outer.spice'}\"\n", lower="r2 out 0 {lower}")
    key = spice.cache_key(deck, tmp_path)
    inner.write_text(".param lower=1k\n")
    assert spice.cache_key(deck, tmp_path) != key
    inner.unlink()
    with pytest.raises(SpiceError, match="inner.spice not found"):
        spice.cache_key(deck, tmp_path)


def test_version_changes_key(tmp_path, monkeypatch):
    key = spice.cache_key(divider(), tmp_path)
    assert spice.cache_key(divider(), tmp_path) == key
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-44")
    assert spice.cache_key(divider(), tmp_path) != key


def test_lib_section_changes_key(tmp_path):
    library = tmp_path / "lower.lib"
    library.write_text(".lib low\n.param lower=1k\n.endl low\n\n.lib high\n.param lower=2k\n.endl high\n")
    keys = {section: spice.cache_key(divider(top=f".lib {library} {section}\n", lower="r2 out 0 {lower}"), tmp_path)
            for section in ("low", "high")}
    assert keys["low"] != keys["high"]
    with pytest.raises(SpiceError, match="no .lib section typical"):
        spice.cache_key(divider(top=f".lib {library} typical\n"), tmp_path)


def test_missing_include_with_cache(tmp_path):
    run = Run("divider", divider(top=".include /nonexistent/absent.spice\n"), ("vo",))
    with pytest.raises(SpiceError, match="^divider: include /nonexistent/absent.spice not found"):
        run_batch([run], tmp_path / "work", executor=Refusing(), cache=tmp_path / "cache")


def test_failed_run_is_not_cached(tmp_path, threads):
    good = Run("good", divider(), ("vo",))
    bad = Run("bad", divider(lower="r2 out 0 3k"), ("vo", "vmissing"))
    run_batch([good], tmp_path / "work", executor=threads, cache=tmp_path / "cache")
    for _ in range(2):
        with pytest.raises(SpiceError, match="^bad: vmissing was never printed"):
            run_batch([good, bad], tmp_path / "work", executor=threads, cache=tmp_path / "cache")
    assert [entry.name for entry in (tmp_path / "cache").iterdir()] == [spice.cache_key(good.deck, tmp_path)]


def test_stale_file_in_the_run_folder(tmp_path, threads):
    run_batch([Run("divider", divider(SWEEP), ("vo",), ("sweep.txt",))], tmp_path, executor=threads)
    with pytest.raises(SpiceError, match="^divider: listed file sweep.txt was not written"):
        run_batch([Run("divider", divider(), ("vo",), ("sweep.txt",))], tmp_path, executor=threads)


def test_entry_without_a_listed_file_runs_again(tmp_path, threads):
    bare = Run("divider", divider(SWEEP), ("vo",))
    listed = Run("divider", divider(SWEEP), ("vo",), ("sweep.txt",))
    cached = [run_batch([run], tmp_path / "work", executor=threads, cache=tmp_path / "cache")["divider"].cached
              for run in (bare, listed, listed, bare)]
    assert cached == [False, False, True, True]
