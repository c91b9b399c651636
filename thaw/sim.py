# ngspice runs and result cache

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
import warnings
from pathlib import Path

from joblib import Parallel, delayed

from thaw.errors import InputError

# Decks, their measure output and the solver settings have been run on ngspice 45 alone, the version CI runs.
# Another major version can change how a measure prints or how an operating point converges.
NGSPICE_MAJOR = (45, 45)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = r"[A-Za-z_][\w.\[\]()#:]*"
RESULT_LINE = re.compile(rf"^\s*({NAME})\s*=\s*({NUMBER})((?:\s+\w+\s*=\s*{NUMBER})*)\s*$")
FAILED_RESULT = re.compile(rf"^\s*({NAME})\s*=\s*(failed|nan|[-+]?inf)\b", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s.*\bfailed!?\s*$", re.IGNORECASE)
ERROR_LINES = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"\bfatal\b",
        r"simulation interrupted",
        r"simulation\(s\) aborted",
        r"no simulations run",
        r"timestep too small",
        r"line, ignored",
        r"checkvalid",
    )
]

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(.*)$", re.IGNORECASE)
LIB = re.compile(r"^\s*\.lib\s+(.*)$", re.IGNORECASE)
ENDL = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Interrupted(Exception):
    """A deck stopped by a signal before it finished."""


# ngspice runs in flight and the stop that ends them
_lock = threading.RLock()
_idle = threading.Condition(_lock)
_running: set[subprocess.Popen] = set()
_stopping = threading.Event()
_tally = {"active": 0, "killed": 0, "removed": 0}


def stop() -> None:
    """Start no further deck and kill every ngspice run. A signal handler may call it, again and again."""
    with _lock:
        _stopping.set()
        for process in list(_running):
            if process.poll() is None:
                try:
                    process.kill()
                    _tally["killed"] += 1
                except ProcessLookupError:
                    pass
                _running.discard(process)


def wait_stopped() -> tuple[int, int]:
    """Wait until every deck has cleaned up after a stop; the ngspice runs killed and run folders removed."""
    with _idle:
        while _tally["active"]:
            _idle.wait()
        return _tally["killed"], _tally["removed"]


def reset() -> None:
    """Allow decks again after a stop, once every deck has cleaned up."""
    wait_stopped()
    with _lock:
        _stopping.clear()
        _tally.update(killed=0, removed=0)


def version_output() -> tuple[str, str]:
    """The version line and the whole text that ngspice --version prints."""
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, errors="replace")
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except OSError as error:
        raise SimulationError(f"ngspice does not start ({error.strerror})") from error
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t"), done.stdout
    raise SimulationError(f"ngspice --version printed no version line (exit {done.returncode})")


@functools.cache
def ngspice_version() -> str:
    return version_output()[0]


def check_ngspice() -> str:
    """Refuse an ngspice outside the supported major versions or built without KLU; its version line."""
    found = shutil.which("ngspice")
    if found is None:
        raise InputError("PATH", "ngspice", "ngspice is not on PATH, and thaw runs every simulation in it")
    try:
        line, text = version_output()
    except SimulationError as error:
        raise InputError(found, "version", str(error)) from None
    low, high = NGSPICE_MAJOR
    supported = f"ngspice-{low}" if low == high else f"ngspice-{low} to ngspice-{high}"
    major = re.search(r"ngspice-(\d+)", line)
    if major is None:
        raise InputError(found, "version", f"{line!r} carries no major version; thaw supports {supported}")
    if not low <= int(major.group(1)) <= high:
        raise InputError(found, "version", f"ngspice-{major.group(1)} found, thaw supports {supported}")
    if not re.search(r"compiled with klu", text, re.IGNORECASE):
        raise InputError(found, "KLU", f"ngspice-{major.group(1)} is not compiled with KLU, which every deck "
                                       f"sets with .options klu")
    return line


def split_tokens(rest: str) -> list[str]:
    # Take quoted names whole, so paths with spaces survive
    found = re.findall(r"\"([^\"]*)\"|'([^']*)'|(\S+)", rest)
    return [double or single or bare for double, single, bare in found]


def resolve(name: str, base: Path) -> Path:
    path = Path(os.path.expanduser(name))
    return path if path.is_absolute() else base / path


def read_source(path: Path, stack: list[tuple[Path, str | None]]) -> str:
    try:
        return path.read_text(encoding="utf-8", errors="surrogateescape")
    except OSError as error:
        where = f" (named in {stack[-1][0]})" if stack else ""
        raise SimulationError(f"cannot read include file {path}{where}: {error.strerror}") from error


def lib_section(text: str, section: str, path: Path) -> list[str]:
    lines = text.splitlines()
    for start, line in enumerate(lines):
        match = LIB.match(line)
        if match and [token.lower() for token in split_tokens(match.group(1))] == [section.lower()]:
            break
    else:
        raise SimulationError(f"library {path} has no section {section}")

    body = []
    for line in lines[start + 1:]:
        if ENDL.match(line):
            return body
        body.append(line)
    raise SimulationError(f"section {section} of library {path} has no .endl")


def expand_lines(lines: list[str], base: Path, stack: list[tuple[Path, str | None]]) -> list[str]:
    out = []
    in_section = False
    for line in lines:
        include = INCLUDE.match(line)
        lib = LIB.match(line)

        # Keep uncalled section definitions as written
        if in_section:
            out.append(line)
            in_section = not ENDL.match(line)
            continue
        if lib and len(split_tokens(lib.group(1))) == 1:
            out.append(line)
            in_section = True
            continue

        # Expand included files and called sections
        if include or lib:
            tokens = split_tokens((include or lib).group(1))
            if not tokens or (lib and len(tokens) < 2):
                raise SimulationError(f"cannot parse line: {line.strip()}")
            path = resolve(tokens[0], base).resolve()
            section = tokens[1] if lib else None
            if (path, section) in stack:
                chain = " -> ".join(str(item) for item, _ in stack)
                raise SimulationError(f"include loop at {path}: {chain}")
            text = read_source(path, stack)
            body = lib_section(text, section, path) if section else text.splitlines()
            out.append(f"* begin {line.strip()}")
            out.extend(expand_lines(body, path.parent, stack + [(path, section)]))
            out.append(f"* end {line.strip()}")
            continue

        out.append(line)
    return out


def expand_includes(text: str, base: Path) -> str:
    return "\n".join(expand_lines(text.splitlines(), Path(base), [])) + "\n"


def cache_key(text: str, base: Path) -> str:
    digest = hashlib.sha256()
    digest.update(expand_includes(text, base).encode("utf-8", "surrogateescape"))
    digest.update(b"\0" + ngspice_version().encode("utf-8"))

    # Hash the run folder's .spiceinit too, because it changes what ngspice computes
    digest.update(b"\0" + SPICEINIT.encode("utf-8"))
    return digest.hexdigest()


def read_cache(path: Path, name: str) -> dict[str, float] | None:
    if not path.exists():
        return None
    try:
        measures = json.loads(path.read_text())["measures"]
        result = {str(key): float(value) for key, value in measures.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SimulationError(f"deck {name}: cache file {path} is garbled; delete it to rerun") from error
    if not result:
        raise SimulationError(f"deck {name}: cache file {path} holds no measurement; delete it to rerun")
    return result


def write_cache(path: Path, name: str, result: dict[str, float]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {"deck": name, "ngspice": ngspice_version(), "measures": result}

    # Write beside the target and rename, so a reader never sees half a file
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(entry, stream, indent=1, sort_keys=True)
        os.replace(temporary, path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        if error.filename is None:
            raise OSError(error.errno, error.strerror, temporary) from error
        raise
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def check_output(stdout: str, stderr: str) -> tuple[dict[str, float], list[str]]:
    problems = []
    for line in (stdout + "\n" + stderr).splitlines():
        if FAILED_MEASURE.match(line) or FAILED_RESULT.match(line):
            problems.append(line.strip())
        elif any(pattern.search(line) for pattern in ERROR_LINES):
            problems.append(line.strip())

    # A singular matrix during the homotopy steps is no failure when the pseudo-transient
    # operating point then converges, which is how ngspice settles a macro full of latches.
    text = (stdout + "\n" + stderr).lower()
    if "stepping failed" in text and "transient op finished successfully" not in text:
        problems.append("the operating point did not converge")

    # Collect name = value lines from the listing
    result: dict[str, float] = {}
    for line in stdout.splitlines():
        match = RESULT_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value):
            problems.append(line.strip())
        elif name in result and result[name] != value:
            problems.append(f"{name} printed twice with different values ({result[name]:g}, {value:g})")
        result[name] = value
    return result, problems


def slug(name: str) -> str:
    return re.sub(r"[^\w.-]+", "_", name)[:60] or "deck"


def run_ngspice(folder: Path, name: str) -> tuple[str, str, int]:
    """Run ngspice on the folder's deck, tracked so that a stop can kill it.

    ngspice gets a process group of its own, so that a Ctrl-C at the terminal reaches thaw alone and thaw
    decides which run folders go."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with _lock:
        if _stopping.is_set():
            raise Interrupted(f"deck {name}: stopped before ngspice started")
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace",
                                       process_group=0)
        except FileNotFoundError as error:
            raise SimulationError(f"deck {name} (run folder {folder}): ngspice is not on PATH") from error
        _running.add(process)
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.communicate()
        raise
    finally:
        with _lock:
            _running.discard(process)
    return stdout, stderr, process.returncode


def simulate(text: str, name: str, workdir: Path, cache_dir: Path | None) -> tuple[dict[str, float], bool]:
    with _lock:
        if _stopping.is_set():
            raise Interrupted(f"deck {name}: stopped before it started")
        _tally["active"] += 1
    try:
        return simulate_once(text, name, workdir, cache_dir)
    finally:
        with _idle:
            _tally["active"] -= 1
            _idle.notify_all()


def simulate_once(text: str, name: str, workdir: Path, cache_dir: Path | None) -> tuple[dict[str, float], bool]:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=slug(name) + "-", dir=workdir))
    try:
        return simulate_in(folder, text, name, cache_dir)
    except (Interrupted, KeyboardInterrupt):
        # Remove the run folder of a deck that did not finish
        shutil.rmtree(folder, ignore_errors=True)
        with _lock:
            _tally["removed"] += 1
        raise


def simulate_in(folder: Path, text: str, name: str, cache_dir: Path | None) -> tuple[dict[str, float], bool]:
    # Look up the cache
    cache_file = None
    if cache_dir is not None:
        try:
            cache_file = Path(cache_dir) / f"{cache_key(text, folder)}.json"
        except SimulationError as error:
            raise SimulationError(f"deck {name} (run folder {folder}): {error}") from error
        cached = read_cache(cache_file, name)
        if cached is not None:
            folder.rmdir()
            return cached, True

    # Run ngspice in its own folder
    (folder / "deck.sp").write_text(text, encoding="utf-8", errors="surrogateescape")
    (folder / ".spiceinit").write_text(SPICEINIT)
    stdout, stderr, returncode = run_ngspice(folder, name)
    if _stopping.is_set():
        raise Interrupted(f"deck {name}: stopped while ngspice ran")
    log = folder / "ngspice.log"
    log.write_text(f"{stdout}\n---- stderr ----\n{stderr}")

    # Reject failed runs
    result, problems = check_output(stdout, stderr)
    if returncode != 0:
        problems.insert(0, f"ngspice exited with {returncode}")
    if not result and not problems:
        problems.append("no measurement in the output")
    if problems:
        listed = "; ".join(problems[:6]) + ("; ..." if len(problems) > 6 else "")
        raise SimulationError(f"deck {name} failed (log {log}): {listed}")

    # Cache only what finished before a stop
    if cache_file is not None:
        if _stopping.is_set():
            raise Interrupted(f"deck {name}: stopped before its result was cached")
        write_cache(cache_file, name, result)
    return result, False


def off_main_thread(text: str, name: str, workdir: Path, cache_dir: Path | None) -> tuple[dict[str, float], bool]:
    """simulate, in a thread of its own when called from the main thread.

    A signal handler raises in the main thread at any line, so the main thread only waits. Its exception then
    reaches the caller at once, while the deck's thread sees the stop and removes its run folder."""
    if threading.current_thread() is not threading.main_thread():
        return simulate(text, name, workdir, cache_dir)
    outcome: list = []

    def work() -> None:
        try:
            outcome.append(simulate(text, name, workdir, cache_dir))
        except BaseException as error:
            outcome.append(error)

    worker = threading.Thread(target=work, name=f"deck {name}", daemon=True)
    worker.start()
    worker.join()
    if isinstance(outcome[0], BaseException):
        raise outcome[0]
    return outcome[0]


def run_deck(text: str, name: str, workdir: Path, cache_dir: Path | None) -> dict[str, float]:
    return off_main_thread(text, name, workdir, cache_dir)[0]


def attempt(text: str, name: str, workdir: Path, cache_dir: Path | None, progress: dict):
    started = time.monotonic()
    try:
        outcome = off_main_thread(text, name, workdir, cache_dir)
    except SimulationError as error:
        outcome = error

    # report the deck as it ends, from the worker thread
    with progress["lock"]:
        progress["done"] += 1
        left = progress["total"] - progress["done"]
        if isinstance(outcome, SimulationError):
            print(f"sim: {name} failed after {time.monotonic() - started:.1f} s, {left} of {progress['total']} left",
                  flush=True)
        else:
            source = "from cache" if outcome[1] else f"in {time.monotonic() - started:.1f} s"
            print(f"sim: {name} done {source}, {left} of {progress['total']} left", flush=True)
    return outcome


def run_decks(decks: list[tuple[str, str]], workdir: Path, cache_dir: Path | None,
              jobs: int, keep_going: bool = False) -> list:
    """Measures of each deck, in order. The first failure stops the batch, or with keep_going every deck runs
    and a failed one gives its SimulationError in its place."""
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    if not decks:
        return []
    workers = min(jobs, len(decks))
    print(f"sim: {len(decks)} decks on {workers} workers", flush=True)

    # Take outcomes in input order, so the first failure named is the first deck that failed
    results, hits, failures = [], 0, 0
    progress = {"lock": threading.Lock(), "done": 0, "total": len(decks)}
    outcomes = Parallel(n_jobs=workers, prefer="threads", return_as="generator")(
        delayed(attempt)(text, name, workdir, cache_dir, progress) for name, text in decks)
    for outcome in outcomes:
        if isinstance(outcome, SimulationError) and keep_going:
            results.append(outcome)
            failures += 1
            continue
        if isinstance(outcome, SimulationError):
            print(f"sim: stopped after {len(results)} of {len(decks)} decks", flush=True)

            # Cancel the rest quietly, because joblib warns about every unused task
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                outcomes.close()
            raise outcome
        results.append(outcome[0])
        hits += outcome[1]

    print(f"sim: {len(decks)} decks done, {hits} from cache" + (f", {failures} failed" if failures else ""),
          flush=True)
    return results


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))
