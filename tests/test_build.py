# Netlist and layout build
import os
import stat

import pytest

from penvane.build import BuildError, write_layout, write_netlist
from penvane.cells import UNIT_ROW


def fake_magic(folder, body):
    folder.mkdir(exist_ok=True)
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_netlist_written(tmp_path):
    path = write_netlist(UNIT_ROW, tmp_path)
    print(f"wrote {path}")
    assert path.read_text() == UNIT_ROW.spice()


def test_layout_fails_without_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BuildError, match="not on PATH"):
        write_layout(UNIT_ROW, tmp_path / "build")


def test_layout_fails_when_magic_stops_early(tmp_path, monkeypatch):
    # Magic exits 0 after a Tcl error, so the missing completion line must fail the build
    bin_folder = fake_magic(tmp_path / "bin", "echo 'Error: no such layer'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BuildError, match="did not finish"):
        write_layout(UNIT_ROW, tmp_path / "build")


def test_layout_fails_without_gds(tmp_path, monkeypatch):
    bin_folder = fake_magic(tmp_path / "bin", "echo 'penvane: layout written'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BuildError, match="did not finish"):
        write_layout(UNIT_ROW, tmp_path / "build")
