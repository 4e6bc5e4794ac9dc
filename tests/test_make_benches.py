# =============================================================================
# test_make_benches.py        bench targets read from the configuration
# =============================================================================

import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def dry_run(tmp_path, *targets, extra=""):
    """make -n in a copy of the Makefile and configuration, with a bench
    appended to the copy's configuration."""
    project = tmp_path / "project"
    if not project.exists():
        project.mkdir()
        shutil.copy(os.path.join(ROOT, "Makefile"), project)
        shutil.copytree(os.path.join(ROOT, "signoff"), project / "signoff")
        with open(project / "signoff" / "modulator.toml", "a") as handle:
            handle.write(extra)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["PDK_ROOT"] = str(tmp_path)
    return subprocess.run(["make", "-n", "-C", str(project), *targets], capture_output=True,
                          text=True, env=environment, timeout=60)


def commands(result):
    return [" ".join(line.replace("\\", " ").split()) for line in result.stdout.splitlines()
            if "signoff sim" in line or "--corner" in line]


NEW_BENCH = '\n[[bench]]\nname = "new_bench"\ndeck = "benches/new_bench.sp"\n'


@pytest.mark.parametrize("bench", ["int1_settle", "int1_noise", "model", "top_spectrum"])
def test_every_bench_has_corner_targets(tmp_path, bench):
    result = dry_run(tmp_path, f"{bench}-ss_cold")
    assert result.returncode == 0, result.stderr
    assert f"--corner ss_cold --out build/bench/{bench}-ss_cold" in " ".join(commands(result))


def test_added_bench_gets_every_target(tmp_path):
    result = dry_run(tmp_path, "new_bench", "new_bench-tt", "new_bench-ff_hot", "new_bench-mc",
                     extra=NEW_BENCH)
    assert result.returncode == 0, result.stderr
    text = "\n".join(commands(result))
    assert "signoff sim signoff/modulator.toml new_bench --corner tt,ss_cold,ff_hot" in text
    assert "--corner ff_hot --out build/bench/new_bench-ff_hot" in text
    assert "new_bench --corner tt --samples 10 --out build/bench/new_bench-mc" in text


def test_added_bench_without_corners_runs_once(tmp_path):
    extra = '\n[[bench]]\nname = "new_once"\ncommand = "true"\nno_corners = "no corner bears on it"\n'
    result = dry_run(tmp_path, "new_once", extra=extra)
    assert result.returncode == 0, result.stderr
    assert "signoff sim signoff/modulator.toml new_once --out build/bench/new_once" in result.stdout


def test_unknown_bench_has_no_target(tmp_path):
    result = dry_run(tmp_path, "no_such_bench-tt")
    assert result.returncode != 0
    assert "No rule to make target" in result.stderr


def test_unreadable_configuration_stops_make(tmp_path):
    result = dry_run(tmp_path, "check", extra="[[bench\n")
    assert result.returncode != 0
    assert "no bench names could be read from signoff/modulator.toml" in result.stderr
