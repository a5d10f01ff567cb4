"""Stamps: what a flow step ran on, so that a later step can tell whether a record it reads was
made from today's sources and is whole.

Every step that `abrail.flow` runs leaves, on success only, a stamp in
build/<block>/stamps/<step>.json: its options, the hash of the sources it ran from (the files
git knows, as the planted faults' copies take them, with the kit's root), the hash of each file
of build/<block>/ at its start, and those of each file it wrote. A stamp is removed when its
step starts again, so a step that crashed or failed leaves none, and a stamp is not written when
the sources changed while the step ran.

`chain_problems` decides whether a set of stamped steps stands as one run of today's sources:
each was stamped from today's sources, each file one of them wrote is still what it wrote, and
each later step of the block's sign-off order started from those very files.
"""
from __future__ import annotations

import contextlib
import hashlib
import json
import os
import subprocess
from collections.abc import Iterator, Mapping
from dataclasses import dataclass
from pathlib import Path

STAMPS = "stamps"


def source_files(repo: Path) -> list[str]:
    """The files git knows in repo (tracked, or untracked and not ignored), in git's order."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=repo,
                            capture_output=True, check=True).stdout.decode().split("\0")
    return [rel for rel in listed if rel and (repo / rel).is_file()]


def source_hash(repo: Path) -> str | None:
    """sha256 over each source file's path and bytes, and the kit's root and name; None when
    repo is not the top of a git work tree (a planted fault's copy is not one) or git is missing."""
    try:
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=repo, capture_output=True, text=True)
    except OSError:  # no git on the machine: nothing to hash the sources by
        return None
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != Path(repo).resolve():
        return None
    h = hashlib.sha256()
    for name in ("PDK_ROOT", "PDK"):
        h.update(f"{name}={os.environ.get(name, '')}\0".encode())
    for rel in source_files(repo):
        h.update(rel.encode() + b"\0" + hashlib.sha256((repo / rel).read_bytes()).digest())
    return h.hexdigest()


class StaleRecord(RuntimeError):
    """A stamped file that is no longer what its step wrote."""


def file_hash(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_as_stamped(path: Path, digest: str) -> bytes:
    """The file's bytes, when they are still those a stamp holds the hash of."""
    data = Path(path).read_bytes()
    if hashlib.sha256(data).hexdigest() != digest:
        raise StaleRecord(f"{path} is no longer what its stamped step wrote")
    return data


def _files(build: Path) -> dict[str, os.stat_result]:
    """The files directly in a block's build folder (its records and views; the run folders
    below it are each step's own)."""
    return {p.name: p.stat() for p in sorted(build.iterdir()) if p.is_file()} if build.is_dir() else {}


def _option_text(value: object) -> str:
    if isinstance(value, (set, frozenset)):
        return ",".join(sorted(getattr(v, "value", v) for v in value))
    if not isinstance(value, str):
        raise TypeError(f"an option of type {type(value).__name__} has no stamp text")
    return value


@dataclass(frozen=True)
class Stamp:
    block: str
    step: str
    options: Mapping[str, str]  # option -> its value as text; an option not given is absent
    sources: str                # source_hash at the step's start and end
    seen: Mapping[str, str]     # file of build/<block>/ -> its sha256 at the step's start
    wrote: Mapping[str, str]    # file of build/<block>/ the step wrote -> its sha256 at the end

    def __post_init__(self):
        if not self.block or not self.step or len(self.sources) != 64:
            raise ValueError("a stamp names its block, its step and the hash of its sources")
        for part in (self.options, self.seen, self.wrote):
            if not all(isinstance(k, str) and isinstance(v, str) for k, v in part.items()):
                raise ValueError(f"{self.step}: a stamp maps names to text")

    def record(self) -> dict:
        return {"block": self.block, "step": self.step, "options": dict(self.options), "sources": self.sources,
                "seen": dict(self.seen), "wrote": dict(self.wrote)}


def stamp_path(build: Path, step: str) -> Path:
    return build / STAMPS / f"{step}.json"


def load(build: Path, step: str) -> Stamp | None:
    """The step's stamp, or None when there is none or it cannot be read as one."""
    path = stamp_path(build, step)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        return Stamp(data["block"], data["step"], data["options"], data["sources"], data["seen"], data["wrote"])
    except (ValueError, KeyError, TypeError):
        return None


@contextlib.contextmanager
def stamped(repo: Path, build: Path, block: str, step: str, options: Mapping[str, object]) -> Iterator[None]:
    """Run a step inside; stamp it when it returns, from sources that did not change meanwhile."""
    path = stamp_path(build, step)
    path.unlink(missing_ok=True)
    sources = source_hash(repo)
    before = _files(build)
    seen = {name: file_hash(build / name) for name in before}
    yield
    if sources is None or source_hash(repo) != sources:
        return
    after = _files(build)
    wrote = {name: file_hash(build / name) for name, st in after.items()
             if name not in before or (st.st_mtime_ns, st.st_size) != (before[name].st_mtime_ns, before[name].st_size)}
    stamp = Stamp(block, step, {k: _option_text(v) for k, v in sorted(options.items())}, sources, seen, wrote)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(stamp.record(), indent=1) + "\n")


def chain_problems(build: Path, stamps: list[Stamp], sources: str) -> list[str]:
    """Why the stamped steps, given in the order their block signs off, do not stand as one run
    of the sources whose hash is `sources` ([] when they do)."""
    problems = [f"{s.step} ran on other sources than today's" for s in stamps if s.sources != sources]
    for i, s in enumerate(stamps):
        for name, digest in s.wrote.items():
            path = build / name
            if not path.is_file() or file_hash(path) != digest:
                problems.append(f"{name} is no longer what {s.step} wrote")
            problems += [f"{later.step} did not start from the {name} that {s.step} wrote"
                         for later in stamps[i + 1:] if later.seen.get(name) != digest]
    return problems
