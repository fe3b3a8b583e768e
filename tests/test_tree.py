"""Design review R2: ebbdelay is imported from the working tree, never from an installed copy."""

import importlib.metadata
from pathlib import Path

import pytest

import ebbdelay
from conftest import ROOT


def test_imported_from_the_working_tree():
    assert Path(ebbdelay.__file__).resolve().parent == ROOT / "ebbdelay"
    assert "site-packages" not in Path(ebbdelay.__file__).resolve().parts


def test_not_installed_in_the_venv():
    with pytest.raises(importlib.metadata.PackageNotFoundError):
        importlib.metadata.distribution("ebbdelay")
