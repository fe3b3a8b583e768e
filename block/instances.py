# Run by OpenROAD's Python: openroad -python -exit block/instances.py DB
import sys

import odb

db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
block = db.getChip().getBlock()
for inst in block.getInsts():
    pins = []
    for iterm in inst.getITerms():
        if iterm.getSigType() in ("POWER", "GROUND"):
            continue
        net = iterm.getNet()
        direction = "out" if iterm.getIoType() == "OUTPUT" else "in"
        pins.append(f"{direction}:{iterm.getMTerm().getName()}={net.getName() if net else '-'}")
    print("inst", inst.getName(), inst.getMaster().getName(), *pins)
for bterm in block.getBTerms():
    print("port", bterm.getName(), bterm.getNet().getName(), bterm.getIoType().lower())
