"""Command lines: the per-cell build steps and pulse-warden itself."""

import argparse
import sys


def per_cell(description, step, errors, argv=None):
    """Runs step(cell, root) for each cell named; the first error stops with exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(step(cell, args.root))
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# PULSE-WARDEN
def parser():
    from .decks import run
    from . import rules

    top = argparse.ArgumentParser(prog="pulse-warden", description="Radiation-hardening decks for IHP SG13G2 cells")
    commands = top.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="run decks on the cells of a GDS")
    check.add_argument("gds", help="layout, one GDS file that may hold many cells")
    check.add_argument("--cell", action="append", dest="cells", help="cell to check (default: every top cell)")
    check.add_argument("--cell-list", help="file of the cells to check, one a line; every other cell of the GDS "
                                           "is reported as not checked")
    check.add_argument("--decks", default=",".join(run.DECKS), help="comma-separated, from: " + ", ".join(run.DECKS))
    check.add_argument("--cdl", action="append",
                       help="schematic, CDL or SPICE; {cell} stands for the cell name; repeat it to read several "
                            "files as one, such as a block's netlist and its masters'")
    side = check.add_mutually_exclusive_group()
    side.add_argument("--sidefile", help="side file; {cell} stands for the cell name")
    side.add_argument("--default-sidefiles", action="store_true",
                      help="ptap1 ring on VSS and ntap1 ring on VDD, case aside, for cells with no side file")
    check.add_argument("--block", action="store_true",
                       help="the cell is a routed block whose side file names the instances of each copy")
    check.add_argument("--groups", help="the block generator's list of groups, compared with the groups checked")
    check.add_argument("--rules", default=str(rules.DEFAULT), help="rule table")
    check.add_argument("--out", default="build/reports", help="folder of the reports")
    check.add_argument("--jobs", type=int, help="KLayout LVS runs at once (default: all cores)")
    check.add_argument("--fail-on-findings", action="store_true", help="exit 1 when any rule has a finding")

    separation = commands.add_parser("separation", help="run SEP.a on the final DEF of a routed block")
    separation.add_argument("def_file", metavar="DEF", help="final DEF of the routed block")
    separation.add_argument("--lef", action="append", required=True,
                            help="LEF file of the platform, the technology LEF first; repeat for each")
    separation.add_argument("--sidefile", required=True, help="the block's side file, whose copies name instances")
    separation.add_argument("--list", required=True, help="the block generator's list of instances and nets")
    separation.add_argument("--groups", required=True, help="the block generator's list of groups")
    separation.add_argument("--gds", required=True, help="the routed GDS, over which the markers open")
    separation.add_argument("--rules", default=str(rules.DEFAULT), help="rule table")
    separation.add_argument("--out", default="build/reports", help="folder of the report")

    summary = commands.add_parser("summary", help="merge deck reports and print the bench figures")
    summary.add_argument("reports", nargs="+", help="DECK.json files of check runs")
    summary.add_argument("--out", default="build/reports", help="folder of the merged reports and summary.txt")
    table = commands.add_parser("table", help="print one row a cell of findings and checked objects per rule")
    table.add_argument("reports", nargs="+", help="DECK.json files of check runs")
    return top


def main(argv=None):
    from .decks import run

    args = parser().parse_args(argv)
    try:
        if args.command == "check":
            decks = [deck for deck in args.decks.split(",") if deck]
            records = run.check(args.gds, args.out, decks, cells=args.cells, cdl=args.cdl,
                                sidefile_pattern=args.sidefile, default_sidefiles=args.default_sidefiles,
                                rule_table=args.rules, jobs=args.jobs, block=args.block, groups=args.groups,
                                cell_list=args.cell_list)
            found = sum(len(record["findings"]) for record in records.values())
            for deck, record in records.items():
                print(f"{deck}: {len(record['findings'])} findings in {len(record['cells'])} cells, report {args.out}/{deck}.json")
            return 1 if found and args.fail_on_findings else 0
        if args.command == "separation":
            from .decks import separation as deck
            record = deck.run(args.def_file, args.lef, args.sidefile, args.list, args.groups, args.gds, args.out,
                              args.rules)
            print(f"separation: {len(record['findings'])} findings, report {args.out}/separation.json")
            return 0
        if args.command == "table":
            print(run.table(args.reports))
            return 0
        figures = run.summarise(args.reports, args.out)
        for name, value in figures.items():
            print(f"{name} = {value}")
        return 0
    except run.ERRORS as error:
        print(f"pulse-warden: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
