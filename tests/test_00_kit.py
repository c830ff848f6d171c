"""Level 0: the process kit is found from PDK_ROOT and PDK, or every test fails with `nokit`."""
import os
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

import pytest

from kontaktlint import tech


def test_kit_found(kit):
    for key in ("magicrc", "netgen_setup", "klayout_drc", "models", "kit_gds", "kit_lef"):
        assert kit[key].is_file(), key


@pytest.mark.parametrize("env", [{"PDK": "gf180mcuD"}, {"PDK": None}, {"PDK_ROOT": None},
                                 {"PDK_ROOT": "/nonexistent-kit-root"}])
def test_unknown_or_missing_kit_is_nokit(monkeypatch, env):
    for name, value in env.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(tech.NoKit, match="^nokit"):
        tech.pdk_paths()


# The whole suite without a usable kit, in a subprocess: every collected test fails with `nokit`.
NOKIT_INNER = "KONTAKT_NOKIT_INNER_RUN"      # set in the inner run: it must never start another one
REPO = Path(__file__).resolve().parent.parent


def _collected(env: dict[str, str]) -> set[str]:
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:xdist",
                           "-p", "no:cacheprovider"], cwd=REPO, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    ids = {line.strip() for line in proc.stdout.splitlines() if "::" in line}
    assert ids, proc.stdout[-3000:]
    return ids


@pytest.mark.parametrize("env", [{"PDK": None}, {"PDK": "gf180mcuD"}, {"PDK_ROOT": "/nonexistent"}],
                         ids=["PDK-unset", "PDK-gf180mcuD", "PDK_ROOT-nonexistent"])
def test_whole_suite_fails_nokit_without_kit(env, run_dir):
    assert not os.environ.get(NOKIT_INNER), "the no-kit run must not start itself again"
    outer_env = dict(os.environ)
    expected = _collected(outer_env)         # the suite as collected with the kit

    inner_env = dict(os.environ, **{NOKIT_INNER: "1"})
    for name, value in env.items():
        if value is None:
            inner_env.pop(name, None)
        else:
            inner_env[name] = value
    junit = run_dir("nokit_" + "_".join(f"{k}-{v}" for k, v in env.items())) / "nokit.xml"
    start = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:xdist", "-p", "no:cacheprovider",
                           "-q", f"--junitxml={junit}"], cwd=REPO, env=inner_env,
                          capture_output=True, text=True, timeout=300)
    seconds = time.monotonic() - start
    assert proc.returncode == 1, f"exit {proc.returncode}:\n{proc.stdout[-3000:]}{proc.stderr[-2000:]}"

    cases = ElementTree.parse(junit).getroot().iter("testcase")
    outcomes: dict[str, str] = {}
    for case in cases:
        module = case.get("classname", "").replace(".", "/")
        name = f"{module}.py::{case.get('name')}"
        bad = [child for child in case if child.tag in ("failure", "error")]
        skipped = [child for child in case if child.tag == "skipped"]
        if skipped:
            outcomes[name] = "skipped"
        elif not bad:
            outcomes[name] = "passed"
        else:
            text = " ".join((b.get("message") or "") + (b.text or "") for b in bad)
            outcomes[name] = "nokit" if "nokit" in text else "other failure: " + text[:300]
    assert set(outcomes) == expected, (
        f"collected with the kit but not run without it: {sorted(expected - set(outcomes))[:10]}; "
        f"run without it but not collected with it: {sorted(set(outcomes) - expected)[:10]}")
    wrong = {name: how for name, how in outcomes.items() if how != "nokit"}
    assert not wrong, f"{len(wrong)} of {len(outcomes)} tests did not fail with nokit: {list(wrong.items())[:10]}"
    print(f"{env}: {len(outcomes)} collected, 0 passed, {len(outcomes)} failed with nokit in {seconds:.1f} s")
