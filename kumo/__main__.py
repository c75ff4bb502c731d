"""python -m kumo {gds,cdl,lef} CELL [--out PATH] | access CELL [--gds PATH] | site [--out PATH] | cells
| lib [--out FOLDER] | verilog [--out FOLDER] | bench-char [--work FOLDER] | profile-char [--work FOLDER]
| seed-table [--work FOLDER]
| {delay,sleep,vtc} CELL, as a command bench of signoff run."""

import argparse
import os
import sys

from kumo import cells, sizes, spec, spice
from kumo.errors import KumoError
from kumo.views import access, cdl, gds, lef


def _write(path, content):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    part = path + ".part"
    with open(part, "w") as handle:
        handle.write(content)
    os.replace(part, path)


def _access(source, name, ports):
    found = access.cell_points(source, name, ports)
    for pin, points in found.items():
        print(f"{pin} {len(points)}: " + " ".join(f"({x}, {y})" for x, y in points))
    short = [pin for pin, points in found.items() if len(points) < access.LEAST_POINTS]
    if short:
        raise KumoError(f"{name}: fewer than {access.LEAST_POINTS} access points on {', '.join(short)}")
    return 0


def _lib(args):
    from kumo import char
    from kumo.char.setup import SETUPS

    library = {name: table for name, table in sizes.load(args.sizes).items() if table["family"] in SETUPS}
    corners = list(spice.corners().values())
    job_list = char.jobs(library, corners, args.extracted, args.work)
    outcomes = char.run(job_list)
    texts = char.libraries(library, corners, outcomes, args.lef, "python -m kumo lib")
    for corner, content in texts.items():
        _write(os.path.join(args.out or "build/lib", f"{char.liberty.name(corner)}.lib"), content)
    transients = sum(o.transients for o in outcomes)
    seconds = sum(o.seconds for o in outcomes)
    print(f"kumo lib: {len(outcomes)} sessions, {transients} transients, {seconds:.0f} s of ngspice, "
          f"{char.workers()} workers")
    return 0


def _verilog(args):
    from kumo.char import verilog

    for cell, content in verilog.texts(args.lib, args.sizes).items():
        _write(os.path.join(args.out or "build/verilog", f"{cell}.v"), content)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kumo")
    parser.add_argument("view", choices=["gds", "cdl", "lef", "access", "site", "cells", "lib", "verilog",
                                         "bench-char", "profile-char", "seed-table", *spec.KINDS])
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--out")
    parser.add_argument("--sizes", default="sizes.toml")
    parser.add_argument("--gds", help="GDS to read for lef and access (default build/gds/CELL.gds)")
    parser.add_argument("--extracted", default="build/extracted", help="netlists that lib characterises")
    parser.add_argument("--lef", default="build/lef", help="LEF that lib reads each cell's area from")
    parser.add_argument("--work", default="build/char", help="run folders of lib")
    parser.add_argument("--lib", default="build/lib/kumo__tt_025C_1v80.lib", help="Liberty that verilog reads")
    args = parser.parse_args(argv)
    try:
        if args.view == "lib":
            return _lib(args)
        if args.view == "verilog":
            return _verilog(args)
        if args.view == "bench-char":
            from kumo.char import bench
            return bench.main(args)
        if args.view == "profile-char":
            from kumo.char import profile
            return profile.main(args)
        if args.view == "seed-table":
            from kumo.char import seed
            return seed.main(args)
        if args.view == "cells":
            print(" ".join(sizes.load(args.sizes)))
            return 0
        if args.view == "site":
            _write(args.out or "build/lef/ku_site.lef", lef.site_text())
            return 0
        if not args.cell:
            parser.error(f"{args.view} needs a cell")
        cell_sizes = sizes.cell(args.cell, args.sizes)
        family = cell_sizes["family"]
        if args.view in spec.KINDS:
            print("\n".join(spec.command(args.view, args.cell, cell_sizes)))
            return 0
        if args.view == "gds":
            built = cells.build(args.cell, cell_sizes)
            gds.write(built, args.out or f"build/gds/{args.cell}.gds")
            print(f"{args.cell}: {built.steps} grid steps, {built.width / 1000:g} um wide; {gds.NOTE}")
        elif args.view == "cdl":
            cells.check(args.cell, cell_sizes)
            _write(args.out or f"build/cdl/{args.cell}.cdl", cdl.text(args.cell, cell_sizes, sizes_path=args.sizes))
        else:
            source = args.gds or f"build/gds/{args.cell}.gds"
            if not os.path.exists(source):
                raise KumoError(f"{source}: no such file; run make gds first")
            if args.view == "access":
                return _access(source, args.cell, cells.PORTS[family])
            content = lef.text(source, args.cell, cells.PORTS[family], cells.LEF_CLASS[family])
            _write(args.out or f"build/lef/{args.cell}.lef", content)
    except KumoError as error:
        print(f"kumo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
