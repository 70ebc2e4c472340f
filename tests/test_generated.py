"""Committed generated files equal what their generators write now."""
import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, *args], cwd=cwd, check=True, capture_output=True, text=True).stdout


def read(path):
    with open(path) as handle:
        return handle.read()


def test_schematics(tmp_path):
    (tmp_path / "cells").mkdir()
    run(os.path.join(ROOT, "tools", "make_core_cells.py"), str(tmp_path))
    for cell in ("ninvref_core", "ninvref_mirror"):
        assert read(tmp_path / "cells" / f"{cell}.sch") == read(os.path.join(ROOT, "cells", f"{cell}.sch")), cell


@pytest.mark.parametrize("kind, path", [("tree", "spice/ninvref_trim.spice"),
                                        ("string", "benches/blocks/trim_string.sp")])
def test_trim_netlists(kind, path):
    assert run(os.path.join(ROOT, "tools", "make_trim_tree.py"), kind) == read(os.path.join(ROOT, path))


@pytest.mark.parametrize("schematic", sorted(glob.glob(os.path.join(ROOT, "cells", "*.sch"))))
def test_symbols(schematic):
    symbol = schematic[:-4] + ".sym"
    assert run(os.path.join(ROOT, "tools", "make_symbol.py"), schematic) == read(symbol)
