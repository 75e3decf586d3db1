import json
import sys

# openroad -python runs this file in its own interpreter, which has the standard library and odb
# only, so nothing else of the package may be imported here
import odb

TAG = "odb-record "


def record(path, lefs=None):
    """A final ODB, or with lefs a DEF read over those LEF files in their order."""
    database = odb.dbDatabase.create()
    if lefs is None:
        odb.read_db(database, path)
    else:
        for lef in lefs:
            odb.read_lef(database, lef)
        odb.read_def(database.getTech(), path)
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        return {"path": path, "block": None}

    instances = {inst.getName(): inst.getMaster().getName() for inst in block.getInsts()}

    ports = {}
    for bterm in block.getBTerms():
        net = bterm.getNet()
        ports[bterm.getName()] = {"net": net.getName() if net else None, "direction": bterm.getIoType(),
                                  "use": bterm.getSigType(), "special": bool(bterm.isSpecial())}

    nets = {}
    for net in block.getNets():
        rule = net.getNonDefaultRule()
        connections = [[iterm.getInst().getName(), iterm.getMTerm().getName()] for iterm in net.getITerms()]
        connections += [["PIN", bterm.getName()] for bterm in net.getBTerms()]
        nets[net.getName()] = {"connections": connections, "use": net.getSigType(),
                               "special": bool(net.isSpecial()), "rule": rule.getName() if rule else None}

    found = {"path": path, "block": block.getName(), "instances": instances, "ports": ports, "nets": nets}
    if lefs is not None:
        found["units"] = block.getDefUnits()
        found["layers"] = [layer.getName() for layer in database.getTech().getLayers() if layer.getType() == "ROUTING"]
    return found


# A record is flushed at once, because OpenDB writes its own messages to the same stdout
if sys.argv[1:2] == ["--def"]:
    print(TAG + json.dumps(record(sys.argv[2], sys.argv[3:])), flush=True)
else:
    for argument in sys.argv[1:]:
        print(TAG + json.dumps(record(argument)), flush=True)
