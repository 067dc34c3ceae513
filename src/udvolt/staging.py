"""Write every view first, then rename them into place: bad input or a failed
writer leaves the output directories as they were.

    with staged() as st:
        write_cell_gds(lay, st.dir(out) / "cell.gds")
        ...
    # only here do the files appear in out

Each destination gets a temporary directory beside it (same file system, so
the final step is a rename); on any exception the temporaries are removed.
"""
from __future__ import annotations

import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


def write_text_atomic(path: Path, text: str) -> Path:
    """Write ``path`` through a private temporary file beside it and a rename:
    a reader never sees half a file, and writers running at once (threads of
    one process included) never share a temporary."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        os.fchmod(fd, 0o644)     # mkstemp's 0600 would make the LEF and Liberty private
        with os.fdopen(fd, "w") as f:
            f.write(text)
        Path(tmp).replace(path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


class OutputError(Exception):
    """An output path that cannot be written; the message names it."""


def writable_dir(out: Path, create_parents: bool = False) -> Path:
    """Check that ``out`` is or can become a writable directory, before any work."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise OutputError(f"{out}: cannot write: it is a file, not a directory")
    if create_parents:
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
        except OSError as exc:
            raise OutputError(f"{out}: cannot write: {exc.strerror} ({exc.filename})") from None
    probe = out if out.exists() else out.parent
    if not probe.is_dir():
        raise OutputError(f"{out}: cannot write: directory {probe} does not exist")
    if not os.access(probe, os.W_OK | os.X_OK):
        raise OutputError(f"{out}: cannot write: no write permission on {probe}")
    return out


class Stage:
    def __init__(self):
        self._dirs: dict[Path, Path] = {}

    def dir(self, dest: Path) -> Path:
        """The temporary directory whose files go to ``dest`` on success."""
        dest = Path(dest)
        if dest not in self._dirs:
            writable_dir(dest, create_parents=True)
            try:
                self._dirs[dest] = Path(tempfile.mkdtemp(prefix=f".{dest.name}.stage-", dir=dest.parent))
            except OSError as exc:
                raise OutputError(f"{dest}: cannot write: {exc.strerror}") from None
        return self._dirs[dest]

    def file(self, dest: Path) -> Path:
        """The temporary path that becomes ``dest`` on success."""
        dest = Path(dest)
        return self.dir(dest.parent) / dest.name

    def _commit(self):
        for dest, tmp in self._dirs.items():
            try:
                dest.mkdir(exist_ok=True)
                for f in sorted(tmp.iterdir()):
                    if f.is_dir():
                        shutil.rmtree(dest / f.name, ignore_errors=True)
                    os.replace(f, dest / f.name)
            except OSError as exc:
                raise OutputError(f"{dest}: cannot write: {exc.strerror}") from None

    def _clean(self):
        for tmp in self._dirs.values():
            shutil.rmtree(tmp, ignore_errors=True)


@contextmanager
def staged():
    st = Stage()
    try:
        yield st
        st._commit()
    finally:
        st._clean()
