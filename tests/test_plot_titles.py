# =============================================================================
# test_plot_titles.py        every datasheet plot names its run
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

PLOTS = [("plot_spectrum.py", ["RUN", "OUT.png"]),
         ("plot_x1.py", ["RUN", "tt", "OUT.png"]),
         ("plot_loop_gain.py", ["OUT.png", "OTA1 loop gain", "RUN"])]


def plot(tmp_path, script, arguments, options):
    arguments = [str(tmp_path / argument) if argument in ("RUN", "OUT.png") else argument
                 for argument in arguments]
    return subprocess.run([sys.executable, os.path.join("post", script), *options, *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("script, arguments", PLOTS)
@pytest.mark.parametrize("options", [[], ["--commit", "ff82848"], ["--date", "2026-12-23"],
                                     ["--commit", "build/signoff", "--date", "2026-12-23"]])
def test_plot_without_its_run_fails(tmp_path, script, arguments, options):
    result = plot(tmp_path, script, arguments, options)
    assert result.returncode != 0
    assert not (tmp_path / "OUT.png").exists()


def test_loop_gain_title_names_the_run(tmp_path):
    run = tmp_path / "RUN"
    run.mkdir()
    (run / "ota1_loop.txt").write_text(" frequency dm_db dm_deg\n 10 70 1\n 1e9 -30 -200\n")
    script = tmp_path / "gnuplot"
    script.write_text(f"#!/bin/sh\ncat > {tmp_path}/script.gp\n")
    script.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run([sys.executable, "post/plot_loop_gain.py", "--commit", "ff82848",
                             "--date", "2026-12-23", str(tmp_path / "OUT.png"), "OTA1 loop gain",
                             str(run)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "script.gp").read_text()
    assert 'title "OTA1 loop gain\\nrun of commit ff82848 on 23 December 2026"' in text
