# =============================================================================
# test_make_kit.py        make stops at once without the sky130A kit
# =============================================================================

import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TARGETS = ["layout", "merged", "flow", "ota1_loop-tt", "int1_noise", "model-mc"]


def make(tmp_path, target, pdk_root):
    """make TARGET in a copy of the Makefile and configuration, so that a
    target that went on could not touch the project's own build."""
    project = tmp_path / "project"
    project.mkdir()
    shutil.copy(os.path.join(ROOT, "Makefile"), project)
    shutil.copytree(os.path.join(ROOT, "signoff"), project / "signoff")

    # A variable given to an outer make would reach this one through MAKEFLAGS.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-C", str(project), target], capture_output=True,
                          text=True, env=environment, timeout=60)


@pytest.mark.parametrize("target", TARGETS)
def test_unset_kit_root_is_named(tmp_path, target):
    result = make(tmp_path, target, None)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "project" / "build").exists()


@pytest.mark.parametrize("target", TARGETS)
def test_missing_sky130a_is_named(tmp_path, target):
    kits = tmp_path / "kits"
    (kits / "nokit" / "libs.tech").mkdir(parents=True)
    result = make(tmp_path, target, kits)
    assert result.returncode != 0
    assert f"PDK_ROOT={kits} holds no sky130A kit" in result.stderr
    assert not (tmp_path / "project" / "build").exists()


def test_kit_in_place_passes_the_check(tmp_path):
    kits = tmp_path / "kits"
    (kits / "sky130A").mkdir(parents=True)
    result = make(tmp_path, "kit", kits)
    assert result.returncode == 0, result.stderr
