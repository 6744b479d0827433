import concurrent.futures
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
DECK = "run.sp"
LOG = "run.log"
RECORD = "result.json"
NAME = re.compile(r"[A-Za-z0-9_.-]+")
VALUE = re.compile(r"\s*([^\s=]+)\s*=\s*(\S+)(?:\s.*)?")

# ngspice reports most failures on stderr and still exits with status 0, so its output is searched
# for these. A warning about an ignored instance line is among them because the circuit that runs
# then differs from the deck.
FAULTS = re.compile(
    r"^\s*error\b|error:|expression err|formula\(\) error|failed!|out of interval|simulation\(s\) aborted"
    r"|solution failed|timestep too small|not a valid .* line, ignored|no such file or directory"
    r"|undefined parameter|cannot compute substitute|could not find|fatal error",
    re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One deck for ngspice.

    name is the run's folder in the batch directory. measures are names that the deck must print on
    stdout as "name = number" (by meas or print), files are files that it must write in its folder.
    """

    name: str
    deck: str
    measures: tuple[str, ...] = ()
    files: tuple[str, ...] = ()

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name) or set(self.name) == {"."}:
            raise SpiceError(f"run name {self.name!r} is not a folder name of letters, digits, _ . -")
        for field in ("measures", "files"):
            if isinstance(getattr(self, field), str):
                raise SpiceError(f"{self.name}: {field} must be a tuple of names, not one string")
        for measure in self.measures:
            if not measure or re.search(r"[\s=]", measure):
                raise SpiceError(f"{self.name}: measure name {measure!r} cannot be printed as 'name = number'")
        for file in self.files:
            path = Path(file)
            if not file or path.is_absolute() or ".." in path.parts:
                raise SpiceError(f"{self.name}: listed file {file!r} is not a path inside the run folder")
        lines = self.deck.splitlines() if isinstance(self.deck, str) else []
        if not lines:
            raise SpiceError(f"{self.name}: empty deck")
        if lines[0].lstrip().startswith("."):
            raise SpiceError(f"{self.name}: the first line of a deck is its title, so ngspice would skip {lines[0].strip()!r}")


@dataclass(frozen=True)
class Result:
    name: str
    values: dict[str, float]
    folder: Path
    cached: bool


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    """Banner of `ngspice -v` without its frame of asterisks. The first line names the version."""
    try:
        process = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, errors="replace",
                                 stdin=subprocess.DEVNULL, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice -v failed: {error}") from None
    lines = [line.strip("* \t") for line in process.stdout.splitlines()]
    lines = [line for line in lines if line]
    if process.returncode != 0 or not lines or not lines[0].lower().startswith("ngspice"):
        raise SpiceError(f"ngspice -v exited with status {process.returncode} and printed no version")
    return "\n".join(lines)


def _feed(digest, text: str) -> None:
    data = text.encode()
    digest.update(f"{len(data)}:".encode())
    digest.update(data)


def _words(line: str) -> list[str]:
    """Words of a directive, where a quoted path is one word."""
    return [double or single or plain for double, single, plain in re.findall(r"\"([^\"]*)\"|'([^']*)'|(\S+)", line)]


def _references(text: str, section: str | None, where: str, skip_title: bool) -> list[tuple[str, str, str]]:
    """(keyword, path, section) of every .include, .inc and .lib reference.

    With section None the lines outside every .lib section definition are read, otherwise only the
    lines of that section, as ngspice does.
    """
    found = []
    current = None
    seen = False
    lines = text.splitlines()[1:] if skip_title else text.splitlines()
    for line in lines:
        words = _words(line.strip())
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = words[1].lower()
            seen = seen or current == section
            continue
        if keyword == ".endl":
            current = None
            continue
        if current != section:
            continue
        if keyword.startswith(".inc") and ".include".startswith(keyword) and len(words) >= 2:
            found.append((".include", words[1], ""))
        elif keyword == ".lib" and len(words) >= 3:
            found.append((".lib", words[1], words[2].lower()))
    if section is not None and not seen:
        raise SpiceError(f"{where}: no .lib section {section}")
    return found


def _resolve(name: str, folder: Path, base: Path) -> Path:
    # ngspice tries a relative path in its working folder before the folder of the including file
    path = Path(name).expanduser()
    candidates = [path] if path.is_absolute() else [base / path, folder / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise SpiceError(f"include {name} not found (looked for {', '.join(str(candidate) for candidate in candidates)})")


def _follow(text, where, folder, base, section, skip_title, contents, chain):
    for keyword, name, part in _references(text, section, where, skip_title):
        path = _resolve(name, folder, base)
        if (path, part) in chain:
            raise SpiceError(f"{path} includes itself")
        if path not in contents:
            data = path.read_bytes()
            contents[path] = (hashlib.sha256(data).hexdigest(), data.decode(errors="replace"))
        digest, included = contents[path]
        yield keyword, part, digest
        yield from _follow(included, path, path.parent, base, part or None, False, contents, chain | {(path, part)})


def _key(deck: str, base: Path, contents: dict) -> str:
    digest = hashlib.sha256()
    for text in ("ngspice", ngspice_version(), "spiceinit", SPICEINIT, "deck", deck):
        _feed(digest, text)
    for keyword, section, content in _follow(deck, "deck", base, base, None, True, contents, frozenset()):
        for text in (keyword, section, content):
            _feed(digest, text)
    return digest.hexdigest()


def cache_key(deck: str, base: Path) -> str:
    """sha256 of the deck, of every file that it includes (recursively, with .lib section names),
    of the .spiceinit and of the ngspice version. base is the folder that ngspice runs in, against
    which relative paths are resolved first."""
    return _key(deck, Path(base), {})


def _simulate(folder: str, timeout: float):
    """Worker: one ngspice process in folder. Returns (status, stdout, stderr), status being the exit
    status, or "timeout", or a reason why ngspice did not start."""
    try:
        process = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                                 errors="replace", stdin=subprocess.DEVNULL, timeout=timeout)
        status, stdout, stderr = process.returncode, process.stdout, process.stderr
    except subprocess.TimeoutExpired as expired:
        status = "timeout"
        stdout, stderr = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                          for part in (expired.stdout, expired.stderr)]
    except FileNotFoundError:
        return "ngspice is not on PATH", "", ""
    except OSError as error:
        return f"ngspice did not start: {error}", "", ""
    Path(folder, LOG).write_text(stdout + stderr)
    return status, stdout, stderr


def _printed(line: str) -> tuple[str, str, float | None] | None:
    """Name, value text and number of a line "name = number", the number None if it does not parse."""
    match = VALUE.fullmatch(line)
    if not match:
        return None
    try:
        return match[1].lower(), match[2], float(match[2])
    except ValueError:
        return match[1].lower(), match[2], None


def _values(run: Run, stdout: str, log: Path) -> dict[str, float]:
    values, unreadable = {}, {}
    for line in stdout.splitlines():
        printed = _printed(line)
        if printed is None:
            continue
        name, text, number = printed
        if number is None:
            unreadable.setdefault(name, text)
            continue
        if not math.isfinite(number):
            raise SpiceError(f"{run.name}: {name} = {text} is not a finite number (see {log})")
        if name in values and values[name] != number:
            raise SpiceError(f"{run.name}: {name} printed twice with different values, {values[name]!r} and {number!r} (see {log})")
        values[name] = number
    for measure in run.measures:
        name = measure.lower()
        if name in values:
            continue
        if name in unreadable:
            raise SpiceError(f"{run.name}: {name} printed as {unreadable[name]!r}, not a number (see {log})")
        raise SpiceError(f"{run.name}: {name} was never printed (see {log})")
    return values


def _check(run: Run, folder: Path, status, stdout: str, stderr: str, timeout: float) -> dict[str, float]:
    log = folder / LOG
    if status == "timeout":
        raise SpiceError(f"{run.name}: no result within the time-out of {timeout:g} s, ngspice stopped (see {log})")
    if isinstance(status, str):
        raise SpiceError(f"{run.name}: {status}")

    lines = (stdout + "\n" + stderr).splitlines()
    for index, line in enumerate(lines):
        printed = _printed(line)
        if (printed is None or printed[2] is None) and FAULTS.search(line):
            report = line.strip()
            following = [text.strip() for text in lines[index + 1:index + 3] if text.strip()]
            if report.endswith(":") and following:
                report += " " + following[0]
            exit_status = f", exit status {status}" if status else ""
            raise SpiceError(f"{run.name}: ngspice reports {report!r}{exit_status} (see {log})")
    if status != 0:
        raise SpiceError(f"{run.name}: ngspice exited with status {status} (see {log})")

    values = _values(run, stdout, log)
    for file in run.files:
        path = folder / file
        if not path.is_file():
            raise SpiceError(f"{run.name}: listed file {file} was not written (see {log})")
        if path.stat().st_size == 0:
            raise SpiceError(f"{run.name}: listed file {file} is empty (see {log})")
    return values


def _copy(source: Path, target: Path, names) -> None:
    for name in names:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, target / name)


def _restore(run: Run, folder: Path, entry: Path) -> dict[str, float] | None:
    """Values of a complete cache entry, copied with its log and listed files into folder, or None."""
    try:
        stored = json.loads((entry / RECORD).read_text())["values"]
        values = {str(name): float(value) for name, value in stored.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return None
    if not all(math.isfinite(value) for value in values.values()):
        return None
    if any(measure.lower() not in values for measure in run.measures):
        return None
    if not (entry / LOG).is_file() or not all((entry / file).is_file() and (entry / file).stat().st_size > 0
                                             for file in run.files):
        return None
    _copy(entry, folder, (LOG, *run.files))
    return values


def _store(run: Run, folder: Path, values: dict[str, float], entry: Path) -> None:
    """Write the entry in a staging folder and rename it into place, so a reader never sees half of it.
    An entry that is already there lacked a file of this run, and is replaced."""
    entry.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=entry.parent))
    os.chmod(staging, 0o755)
    try:
        _copy(folder, staging, (DECK, LOG, *run.files))
        (staging / RECORD).write_text(json.dumps({"name": run.name, "values": values}, indent=1) + "\n")
        if entry.is_dir():
            superseded = Path(tempfile.mkdtemp(prefix=".superseded-", dir=entry.parent))
            os.rename(entry, superseded / "entry")
            shutil.rmtree(superseded, ignore_errors=True)
        os.rename(staging, entry)
    except OSError:
        # another batch stored the same key first
        shutil.rmtree(staging, ignore_errors=True)
        if not (entry / RECORD).is_file():
            raise


def run_batch(runs, directory, *, executor=None, workers=None, cache=None, timeout=600, limit=2000) -> dict[str, Result]:
    """Run every deck in its own folder directory/NAME and return its results by name.

    Runs go to executor (any concurrent.futures.Executor), or to an own process pool of workers
    processes (default one per core). With cache set to a folder, a run whose key is stored there is
    not simulated again. The first run that fails, in the order given, raises SpiceError.
    """
    runs = list(runs)
    if len(runs) > limit:
        raise SpiceError(f"{len(runs)} runs in one batch, more than the limit of {limit}")
    names = set()
    for run in runs:
        if not isinstance(run, Run):
            raise SpiceError(f"{run!r} is not a Run")
        if run.name in names:
            raise SpiceError(f"{run.name}: two runs of one batch share this name")
        names.add(run.name)
    directory = Path(directory)
    cache = None if cache is None else Path(cache)

    # folders
    folders = {}
    for run in runs:
        folder = directory / run.name
        folder.mkdir(parents=True, exist_ok=True)
        for name in (LOG, *run.files):
            (folder / name).unlink(missing_ok=True)
        (folder / DECK).write_text(run.deck if run.deck.endswith("\n") else run.deck + "\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        folders[run.name] = folder

    # cache hits
    done, keys = {}, {}
    if cache is not None:
        contents = {}
        for run in runs:
            try:
                keys[run.name] = _key(run.deck, folders[run.name], contents)
            except SpiceError as error:
                raise SpiceError(f"{run.name}: {error}") from None
            values = _restore(run, folders[run.name], cache / keys[run.name])
            if values is not None:
                done[run.name] = Result(run.name, values, folders[run.name], True)
    pending = [run for run in runs if run.name not in done]

    # simulation
    own = executor is None and bool(pending)
    if own:
        executor = concurrent.futures.ProcessPoolExecutor(max_workers=min(workers or os.cpu_count() or 1, len(pending)))
    futures = []
    try:
        futures = [(run, executor.submit(_simulate, str(folders[run.name]), timeout)) for run in pending]
        for run, future in futures:
            status, stdout, stderr = future.result()
            values = _check(run, folders[run.name], status, stdout, stderr, timeout)
            if cache is not None:
                _store(run, folders[run.name], values, cache / keys[run.name])
            done[run.name] = Result(run.name, values, folders[run.name], False)
    except BaseException:
        for _, future in futures:
            future.cancel()
        raise
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
    return {run.name: done[run.name] for run in runs}
