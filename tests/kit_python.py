"""The Python interpreter that has KLayout's module, for the layout tests."""
import os
import sys

import pytest


def klayout_python():
    """This interpreter if it has the klayout module, else $PYTHON_EXE; neither is a failure."""
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        exe = os.environ.get("PYTHON_EXE")
        if not exe:
            pytest.fail("no python with the klayout module: set PYTHON_EXE")
        return exe
