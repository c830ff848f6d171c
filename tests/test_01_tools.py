"""Level 0: .ci/check-tools (called by .ci/run before the tests) finds every tool and prints its
version, and fails naming a tool that is missing from PATH or a Python module that does not import.

A missing tool is simulated by a PATH of one folder of links to every program on the real PATH
(first one of each name, as the shell finds it) except the tool: no other folder on PATH can then
supply it (several tools are also in /usr/bin in older versions).
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CHECK = REPO / ".ci" / "check-tools"
TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "make", "python3")
MODULES = ("klayout", "pytest", "xdist", "liberty")


def path_without(tool: str | None, folder: Path) -> str:
    """A PATH (one folder of links) with every program of the current PATH except `tool`."""
    folder.mkdir(parents=True, exist_ok=True)
    seen = set()
    for entry in os.environ["PATH"].split(os.pathsep):
        d = Path(entry)
        if not d.is_dir():
            continue
        for exe in d.iterdir():
            if exe.name in seen or exe.name == tool or not (exe.is_file() and os.access(exe, os.X_OK)):
                continue
            seen.add(exe.name)
            (folder / exe.name).symlink_to(exe)
    assert tool is None or not (folder / tool).exists()
    return str(folder)


def run(args: list[str], path: str | None = None, **env: str) -> subprocess.CompletedProcess:
    full = dict(os.environ, **env)
    if path is not None:
        full["PATH"] = path
    return subprocess.run(["/bin/bash", *args], cwd=REPO, env=full, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


def test_all_tools_found_with_versions():
    proc = run([str(CHECK)])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    lines = {line.split()[0]: line for line in proc.stdout.splitlines() if line.split()}
    for tool in TOOLS:
        assert tool in lines and any(c.isdigit() for c in lines[tool]), f"no version printed for {tool}"
    proc = run([str(CHECK), "--modules"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for module in MODULES:
        assert any(line.split()[1:2] in ([module], [f"{module}.db"]) for line in proc.stdout.splitlines()
                   if line.startswith("python3")), f"no version printed for module {module}"


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_fails(tool, run_dir):
    path = path_without(tool, run_dir(f"tools01_{tool}") / "bin")
    proc = run([str(CHECK)], path=path)
    assert proc.returncode != 0, f"check-tools passed without {tool}:\n{proc.stdout}"
    assert f"MISSING TOOL: {tool} (not on PATH)" in proc.stderr, proc.stderr
    others = [t for t in TOOLS if t != tool and f"MISSING TOOL: {t} " in proc.stderr]
    assert not others, f"only {tool} was removed, yet {others} reported missing"


@pytest.mark.parametrize("module", MODULES)
def test_missing_python_module_fails(module, run_dir):
    shadow = run_dir(f"tools01_module_{module}")
    (shadow / f"{module}.py").write_text(f"raise ImportError('{module} hidden by tests/test_01_tools.py')\n")
    proc = run([str(CHECK), "--modules"], PYTHONPATH=str(shadow))
    assert proc.returncode != 0, f"check-tools --modules passed without {module}:\n{proc.stdout}"
    assert f"MISSING TOOL: python3 module {module}" in proc.stderr, proc.stderr


def test_ci_run_stops_at_a_missing_tool(run_dir):
    """.ci/run itself: without `make` it fails at the tool check, naming it, before any test runs
    (without make it could not start the tests anyway, so a broken check cannot recurse)."""
    path = path_without("make", run_dir("tools01_ci_run") / "bin")
    proc = run([str(REPO / ".ci" / "run")], path=path)
    assert proc.returncode != 0
    assert "MISSING TOOL: make (not on PATH)" in proc.stderr, proc.stdout + proc.stderr
    assert "GAPS.md" not in proc.stdout, "the tests started despite the missing tool"
