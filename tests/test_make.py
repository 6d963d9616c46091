# ---------------------------------------------------------------------------
# test_make.py: the sign-off configurations the Makefile names
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make_configs(*args):
    return subprocess.run(["make", "-s", "configs", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_named_configuration_exists():
    assert make_configs().returncode == 0


def test_empty_list_fails():
    res = make_configs("CONFIGS=")
    assert res.returncode != 0
    assert "no sign-off configuration named" in res.stdout + res.stderr


def test_missing_configuration_fails():
    res = make_configs("CONFIGS=signoff/txpll.toml signoff/nothere.toml")
    assert res.returncode != 0
    assert "missing configuration: signoff/nothere.toml" in res.stdout + res.stderr
