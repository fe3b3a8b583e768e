"""A pool of ngspice runs, one run folder a worker; the first run that fails stops the pool."""

import concurrent.futures
import dataclasses
import os
import queue
import shutil
import subprocess
from pathlib import Path

from . import CharError
from . import deck


@dataclasses.dataclass(frozen=True)
class Job:
    key: str      # the deck's file name, without .sp: letters, digits, . _ -
    deck: str
    figures: tuple
    where: str    # cell, corner and point, for messages


def prepare(work, workers):
    """Empty run folders work/w0 .. w<workers-1>."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    folders = [work / f"w{k}" for k in range(workers)]
    for folder in folders:
        folder.mkdir(parents=True)
    return folders


def _one(job, folder, ngspice):
    deck_path = folder / f"{job.key}.sp"
    log = folder / f"{job.key}.log"
    text = job.deck
    env = {**os.environ, "HOME": str(folder.resolve())}
    for _ in range(deck.STOP_TRIES):
        deck_path.write_text(text)
        try:
            done = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=env, capture_output=True, text=True)
        except OSError as error:
            raise CharError(f"{job.where}: ngspice can't be started ({error.strerror})") from None
        output = done.stdout + done.stderr
        log.write_text(output)
        later = deck.retried(text, output)
        if later is None:
            break
        text = later
    if done.returncode != 0:
        raise CharError(f"{job.where}: ngspice exited with status {done.returncode}; see {log}")
    try:
        return deck.read(output, job.figures, job.where)
    except CharError as error:
        raise CharError(f"{error}; see {log}") from None


def run(jobs, folders, ngspice="ngspice"):
    """{key: {figure: value}} of every job, run over the folders; the first failure raises CharError."""
    keys = [job.key for job in jobs]
    if len(set(keys)) != len(keys):
        raise CharError(f"two jobs share a key: {sorted(k for k in keys if keys.count(k) > 1)[0]}")
    free = queue.Queue()
    for folder in folders:
        free.put(folder)

    def work(job):
        folder = free.get()
        try:
            return _one(job, folder, ngspice)
        finally:
            free.put(folder)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders)) as pool:
        futures = {pool.submit(work, job): job for job in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future].key] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results
