"""Parallel ngspice runs with a cache"""

import hashlib
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import kit
from .sim import SimError, run

KEY_FILE = "key"
OUTPUT_FILE = "ngspice.out"


@dataclass(frozen=True)
class Job:
    """One ngspice deck in a run folder of its own

    parse reads the folder after the run; store and load, where given, keep the parsed result
    in the folder so that a cached run need not be parsed again.
    """

    name: str
    folder: str
    deck: str
    parse: Callable[[Path], object]
    inputs: tuple = field(default=())
    timeout: int = 600
    store: Callable[[object, Path], None] | None = None
    load: Callable[[Path], object] | None = None

    def key(self):
        digest = hashlib.sha256(self.deck.encode())
        digest.update(kit.SPICEINIT.encode())
        for path in sorted(set(map(str, self.inputs))):
            digest.update(path.encode())
            try:
                digest.update(Path(path).read_bytes())
            except OSError as error:
                raise SimError(f"{self.name}: cannot read input {path}: {error}") from error
        return digest.hexdigest()


def cached(job, folder):
    """The stored result of an earlier run with the same key, or None"""
    key_file = folder / KEY_FILE
    if not key_file.is_file() or key_file.read_text().strip() != job.key():
        return None
    try:
        return job.load(folder) if job.load else job.parse(folder)
    except (SimError, OSError, ValueError, KeyError):
        return None


def simulate(job, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / KEY_FILE).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "run.sp").write_text(job.deck)
    result = run(["ngspice", "-b", "run.sp"], job.name, cwd=folder, timeout=job.timeout)
    (folder / OUTPUT_FILE).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"ngspice exited {result.returncode} on {job.name}; see {folder / OUTPUT_FILE}")
    value = job.parse(folder)
    if job.store:
        # Read back what was stored, so that a fresh run and a cached one give the same numbers
        try:
            job.store(value, folder)
            value = job.load(folder)
        except (OSError, ValueError, KeyError) as error:
            raise SimError(f"cannot keep the result of {job.name} in {folder}: {error}") from error
    (folder / KEY_FILE).write_text(job.key() + "\n")
    return value


def run_all(jobs, work, workers=None, say=print):
    """Results of every job by name; one ngspice process a job, each on one thread"""
    work = Path(work)
    names = [job.name for job in jobs]
    folders = {os.path.normpath(job.folder) for job in jobs}
    if len(set(names)) != len(names) or len(folders) != len(jobs):
        raise SimError("two jobs share a name or a run folder")
    workers = workers or os.cpu_count() or 1
    results, pending = {}, []
    for job in jobs:
        value = cached(job, work / job.folder)
        if value is None:
            pending.append(job)
        else:
            results[job.name] = value
    say(f"{len(jobs) - len(pending)} of {len(jobs)} runs found in {work}, {len(pending)} to simulate on {workers} workers")
    start = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, job, work / job.folder): job for job in pending}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                results[job.name] = future.result()
                state = "done"
            except SimError as error:
                failures.append(f"{job.name}: {error}")
                state = "FAILED"
            say(f"[{count}/{len(pending)}] {job.name} {state} at {time.monotonic() - start:.1f} s")
    if failures:
        raise SimError("; ".join(failures))
    return results
