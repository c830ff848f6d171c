"""Level 0: the process kit is found from PDK_ROOT and PDK, or every test fails with `nokit`."""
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
