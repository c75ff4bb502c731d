"""Streams the routed DEF into GDS with KLayout: the router's shapes on the kit's layers, and every cell as
its own GDS.  Run with $PYTHON_EXE block/stream.py DEF OUT.GDS TECH.LEF CELL.LEF ... -- CELL.GDS ..."""

import os
import sys

import klayout.db as db

MAP = "sky130A/libs.tech/klayout/tech/sky130A.map"
NWELL = (64, 20)


def stream(def_path, out_path, lef_paths, gds_paths):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.join(os.environ["PDK_ROOT"], MAP)
    # relative paths would be taken from the DEF's folder
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_layout_files = [os.path.abspath(path) for path in gds_paths]
    config.macro_resolution_mode = 2  # every macro comes from its GDS, never from its LEF
    options.lefdef_config = config  # the getter hands out a copy
    layout = db.Layout()
    layout.read(def_path, options)

    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"stream: {def_path} gives {len(tops)} top cells, not one")
    names = {layout.cell(i).name for i in tops[0].each_child_cell()}

    # A macro whose GDS is missing comes back as KLayout's dummy from its LEF, with no n-well band
    nwell = layout.find_layer(*NWELL)
    drawn = {os.path.basename(path)[:-len(".gds")] for path in gds_paths}
    for name in sorted(names):
        if name.startswith("VIA"):
            continue
        cell = layout.cell(name)
        if name not in drawn or nwell is None or cell.bbox_per_layer(nwell).empty():
            raise SystemExit(f"stream: {name} is placed in {def_path} but has no drawn layout; "
                             "give its GDS after --")
    layout.write(out_path)
    cells = sorted(name for name in names if not name.startswith("VIA"))
    print(f"stream: wrote {out_path}, top cell {tops[0].name} with {', '.join(cells)}")


def main(argv):
    if "--" not in argv or len(argv) < 4:
        raise SystemExit(__doc__)
    split = argv.index("--")
    def_path, out_path, *lef_paths = argv[:split]
    gds_paths = argv[split + 1:]
    for path in [def_path, *lef_paths, *gds_paths]:
        if not os.path.isfile(path):
            raise SystemExit(f"stream: no such file {path}")
    stream(def_path, out_path, lef_paths, gds_paths)


if __name__ == "__main__":
    main(sys.argv[1:])
