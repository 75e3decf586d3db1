import json
import sys

# openroad -python runs this file in its own interpreter, which has the standard library and odb
# only, so nothing else of the package may be imported here
import odb

TAG = "odb-record "


def record(path):
    database = odb.dbDatabase.create()
    odb.read_db(database, path)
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

    return {"path": path, "block": block.getName(), "instances": instances, "ports": ports, "nets": nets}


# A record is flushed at once, because OpenDB writes its own messages to the same stdout
for argument in sys.argv[1:]:
    print(TAG + json.dumps(record(argument)), flush=True)
