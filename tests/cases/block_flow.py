"""One ORFS run of the block (signoff.block.TOP), with its sign-off, per test session, shared by the block modules
(tests/test_90_block.py, test_91_block_spec.py, test_92_block_damage.py).

Under pytest-xdist (--dist loadfile) those modules run on different workers. The first to ask runs the
flow and signoff.block.run_block into build/run/block/<session>/ while it holds an exclusive lock on
build/run/block.lock; the others wait on the lock, then find the session's stamp and reuse the folder
read only (their own work goes to their own run_dir folders). So the flow runs once a session, and
never two flows at a time, even when two pytest sessions share the checkout.

The session is told by PYTEST_XDIST_TESTRUNUID (one value for all workers of one pytest run) or,
without xdist, by a value made once per process. Each process of a session holds a shared lock on
build/run/block/<session>.active while it lives; a folder of another session whose lock nobody holds
is removed. build/run/block/latest points at the newest session's folder:
`python3 -m signoff.block timing-report build/run/block/latest OUT.md` reuses that flow.
"""
from __future__ import annotations

import fcntl
import json
import os
import shutil
import uuid
from pathlib import Path

from signoff import block

REPO = Path(__file__).resolve().parent.parent.parent
ROOT = REPO / "build" / "run" / "block"
LOCK = REPO / "build" / "run" / "block.lock"
LATEST = ROOT / "latest"

_PROCESS_SESSION = f"process-{os.getpid()}-{uuid.uuid4().hex}"
_held: dict[str, object] = {}      # session -> open file with the shared lock (kept while we live)


def session_id() -> str:
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or _PROCESS_SESSION


def _hold(session: str) -> None:
    if session not in _held:
        fh = open(ROOT / f"{session}.active", "a")
        fcntl.flock(fh, fcntl.LOCK_SH)
        _held[session] = fh


def _prune(keep: str) -> None:
    """Remove the folders of other sessions that no process holds (called under LOCK)."""
    for path in ROOT.iterdir():
        if path.name in (LATEST.name, keep) or path.is_symlink() or not path.is_dir():
            continue
        active = ROOT / f"{path.name}.active"
        with open(active, "a") as fh:
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            shutil.rmtree(path, ignore_errors=True)
            active.unlink(missing_ok=True)


def shared_block(gds_dir: Path) -> dict[str, Path]:
    """The paths of this session's run_block (run now if no process of the session has yet)."""
    session = session_id()
    folder = ROOT / session
    stamp_file = folder / "session.json"
    ROOT.mkdir(parents=True, exist_ok=True)
    _hold(session)
    with open(LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            stamp = json.loads(stamp_file.read_text()) if stamp_file.exists() else {}
            if stamp.get("session") != session:
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
                stamp = {"session": session, "ok": False, "worker": os.environ.get("PYTEST_XDIST_WORKER", "main")}
                try:
                    block.run_block(REPO, gds_dir, folder)
                    stamp["ok"] = True
                except Exception as exc:  # recorded for the waiting workers, then raised here
                    stamp["error"] = f"{type(exc).__name__}: {exc}"
                    stamp_file.write_text(json.dumps(stamp, indent=1))
                    raise
                stamp_file.write_text(json.dumps(stamp, indent=1))
                if LATEST.is_dir() and not LATEST.is_symlink():   # a flow the CLI ran there itself
                    shutil.rmtree(LATEST)
                elif LATEST.is_symlink() or LATEST.exists():
                    LATEST.unlink()
                LATEST.symlink_to(session)
            _prune(keep=session)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    if not stamp["ok"]:
        raise block.BlockError(f"the shared block run of this session failed ({folder}): {stamp['error']}")
    return block.load_paths(folder)
