import json
import sys

import odb

with open(sys.argv[1]) as job_file:
    job = json.load(job_file)

# Each case gets a database of its own, because one database holds one block
for source, target in job["cases"]:
    database = odb.dbDatabase.create()
    for lef in job["lefs"]:
        odb.read_lef(database, lef)
    if source:
        odb.read_def(database.getTech(), source)
    odb.write_db(database, target)
    print("wrote", target, flush=True)
