"""A cell's name to its manifest, stick model and schematic: from its folder, or from the cell table through the
generator."""

from pathlib import Path

from . import cells, delay, sticks as sticks_mod
from .compile import CompileError


def manifest(folder):
    """The manifest of cells/<cell>, tests/cases/<cell> or a row of the cell table (cells/<cell> with no folder)."""
    folder = Path(folder)
    if not (folder / "cell.toml").exists() and folder.parent.name == cells.LIBRARY_ROOT.name:
        table = {m.name: m for m in generated(folder.parent.parent)}
        if folder.name in table:
            return table[folder.name]
    return cells.load(folder)


def generated(root="."):
    path = Path(root) / cells.LIBRARY_ROOT / cells.TABLE
    return delay.table(path, root) if path.exists() else []


def find(root="."):
    """(library manifests, fixture manifests), each sorted by name, from every cell.toml under the roots and the
    cell table."""
    root = Path(root)
    library = [cells.load(p.parent) for p in (root / cells.LIBRARY_ROOT).glob("*/cell.toml")] + generated(root)
    fixtures = [cells.load(p.parent) for p in (root / cells.FIXTURE_ROOT).glob("*/cell.toml")]
    library.sort(key=lambda m: m.name)
    fixtures.sort(key=lambda m: m.name)
    if misplaced := [m for m in library if m.fixture] + [m for m in fixtures if not m.fixture]:
        raise cells.ManifestError(f"{misplaced[0].source}: a {misplaced[0].use} cell under the wrong folder "
                                  f"(library cells in {cells.LIBRARY_ROOT}/, fixtures in {cells.FIXTURE_ROOT}/)")
    return library, fixtures


def sticks(m, compiler=None):
    """The stick model of a cell, a fixed cell's held to its manifest: the same cell name and the same ports."""
    if m.generated:
        return delay.sticks(m.generated, compiler)
    s = sticks_mod.load(m.sticks)
    if s.cell != m.name:
        raise CompileError(f"{s.at()}: the manifest {m.source} names the cell {m.name}")
    if sorted(s.ports) != sorted(m.ports):
        raise CompileError(f"{s.at()}: ports {' '.join(s.ports)} differ from the manifest's "
                           f"({m.source}: {' '.join(m.ports)})")
    return s


def schematic(m):
    """The hdl21 module of a cell."""
    # hdl21 takes seconds to import, and only schematics need it
    from . import circuits
    return delay.schematic(m.generated) if m.generated else circuits.schematic(m)
