"""Cell layout generator"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from anquo.drawing import Drawing
from anquo.floorplan import FloorplanError, read_floorplan
from anquo.geometry import TEMPLATE, LayoutError, Template, nm, um
from anquo.placement import Placement
from anquo.topology import TopologyError, read_topology
from anquo.wiring import Wiring


class CellLayout(Placement, Wiring, Drawing):
    """Placement, wiring and shapes of one cell"""

    def __init__(self, cell, plan, template):
        self.cell = cell
        self.plan = plan
        self.t = template
        self.shapes = []
        self.labels = []
        rules = template.rules
        self.contact = rules["Cnt_a"]
        self.step = (self.contact + 2 * rules["Cnt_c"] + rules["Act_b"] + 1) // 2
        self.y_nmos = template.tap_vss[1] + rules["pSD_j"] + rules["pSD_c1"]
        self.y_pmos = template.tap_vdd[0] - rules["pSD_i"] - rules["pSD_d1"]
        self.levels_y = self.level_positions()


# implants and files
def add_implants(template, source, target, cell_name, width):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{source}: cell {cell_name} not found")
    layer = layout.layer(*template.layers["psd"])
    overhang = template.psd_overhang
    region = db.Region(cell.shapes(layer))
    for y1, y2 in (template.psd_tap, template.psd_pmos):
        region.insert(db.Box(-overhang, y1, width + overhang, y2))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region.merged())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def magic_rc():
    pdk_root = os.environ.get("PDK_ROOT", "")
    rc = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not pdk_root or not rc.is_file():
        raise LayoutError(f"{rc}: the kit's magicrc not found (set PDK_ROOT)")
    return rc


def check_tools():
    """The kit's files and the tools that the Magic step needs, checked before any routing"""
    magic_rc()
    if shutil.which("magic") is None:
        raise LayoutError("magic not found on PATH")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        raise LayoutError("the klayout Python module is not installed") from None


def put(source, target):
    """Move a finished view over the old one in one step"""
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    shutil.copyfile(source, partial)
    partial.replace(target)


def write_atomically(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def view_paths(root, cell_name, out):
    magic = root / "build" / "magic"
    return {"gds": magic / f"{cell_name}.gds", "lef": magic / f"{cell_name}.lef",
            "mag": magic / f"{cell_name}.mag", "implanted": root / "build" / "gds" / f"{cell_name}.gds",
            "abstract": out / cell_name / f"{cell_name}.lef"}


def remove_views(paths):
    """Delete the views of an earlier build, so that a failed rebuild leaves none to be judged"""
    removed = [path for path in paths if path.is_file()]
    for path in removed:
        path.unlink()
    return removed


def run_magic(root, cell_name, tcl_path, template, width, out, quiet=False):
    """Run Magic on a cell script in a scratch folder, add the implants, then put the views in place"""
    views = view_paths(root, cell_name, out)
    rc = magic_rc()
    build = root / "build"
    build.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f"{cell_name}.", suffix=".partial", dir=build))
    try:
        made = make_views(root, scratch, cell_name, tcl_path.resolve(), template, width, rc, quiet)
        for key, path in views.items():
            put(made[key], path)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return views["implanted"]


def make_views(root, scratch, cell_name, tcl_path, template, width, rc, quiet):
    # Magic writes the views to build/magic under its working folder, as the script names them
    magic = scratch / "build" / "magic"
    magic.mkdir(parents=True)
    made = {"gds": magic / f"{cell_name}.gds", "lef": magic / f"{cell_name}.lef",
            "mag": magic / f"{cell_name}.mag", "implanted": scratch / f"{cell_name}.gds",
            "abstract": scratch / f"{cell_name}.abstract.lef"}

    if not quiet:
        print(f"layout: magic {os.path.relpath(tcl_path, root)}", flush=True)
    log = root / "build" / "magic" / f"{cell_name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl_path)]
    try:
        done = subprocess.run(command, cwd=scratch, capture_output=True, text=True, timeout=600,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{cell_name}: magic did not finish in 600 s") from None
    log.write_text(done.stdout + done.stderr)
    found = re.findall(r"^DRC count: (\d+)$", done.stdout, re.MULTILINE)
    if not found:
        raise LayoutError(f"{cell_name}: no DRC count in Magic's output (see {log})")
    if int(found[-1]):
        errors = re.findall(r"^DRC errors: (.*)$", done.stdout, re.MULTILINE)
        raise LayoutError(f"{cell_name}: Magic finds {found[-1]} DRC errors: {errors[-1][:2000] if errors else ''}")

    # check every view
    for key in ("gds", "lef", "mag"):
        if not made[key].is_file():
            raise LayoutError(f"{cell_name}: Magic did not write {made[key].name} (see {log})")
    add_implants(template, made["gds"], made["implanted"], cell_name, width)
    if not made["implanted"].is_file():
        raise LayoutError(f"{cell_name}: {made['implanted'].name} not written")

    # abstract with its header
    text = made["lef"].read_text()
    made["abstract"].write_text(f"# {cell_name} abstract, generated by Magic from {cell_name}.tcl; do not edit\n"
                                + text)
    return made


def script_width(tcl_text):
    found = re.search(r'property FIXED_BBOX "0 0 ([0-9.]+) ', tcl_text)
    if not found:
        raise LayoutError("the cell script has no FIXED_BBOX")
    return nm(float(found.group(1)))


def generate(root, cell_name, template, out):
    folder = root / "cells" / cell_name
    cell = read_topology(folder / f"{cell_name}.topology")
    plan = read_floorplan(folder / f"{cell_name}.floorplan", cell)
    layout = CellLayout(cell, plan, template)
    layout.place()
    layout.wire()
    layout.finish()
    tcl_path = out / cell_name / f"{cell_name}.tcl"
    write_atomically(tcl_path, layout.tcl(f"{cell_name}.topology and {cell_name}.floorplan"))
    print(f"layout: {cell_name} is {layout.sites} sites ({um(layout.width)} um) wide, "
          f"wired in {layout.result.iterations} passes", flush=True)
    print(f"layout: {cell_name} track budget: {layout.budget_text()}", flush=True)
    return tcl_path, layout


def build_cell(root, cell_name, template, out, arguments):
    if arguments.from_script:
        tcl_path = root / "cells" / cell_name / f"{cell_name}.tcl"
        if not tcl_path.is_file():
            raise LayoutError(f"{tcl_path}: cell script not found")
        width = script_width(tcl_path.read_text())
    else:
        tcl_path, layout = generate(root, cell_name, template, out)
        width = layout.width
    if not arguments.script_only:
        gds = run_magic(root, cell_name, tcl_path, template, width, out)
        print(f"layout: wrote {os.path.relpath(gds, root)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anquo.layout", description="Generate cell layouts with Magic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--out", help="folder for the generated script and abstract (default: build/cells);"
                                      " make update copies them over the committed ones")
    parser.add_argument("--script-only", action="store_true", help="write the Magic script and stop")
    parser.add_argument("--from-script", action="store_true",
                        help="run Magic on the committed script cells/CELL/CELL.tcl as it is")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    out = Path(arguments.out).resolve() if arguments.out else root / "build" / "cells"

    # Check the kit and the tools first, so that a run that cannot finish keeps the earlier views
    try:
        template = Template(arguments.template)
        if not arguments.script_only:
            check_tools()
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    for cell_name in arguments.cells:
        try:
            build_cell(root, cell_name, template, out, arguments)
        except (LayoutError, TopologyError, FloorplanError) as error:
            print(f"layout: {error}", file=sys.stderr)

            # A failed rebuild must leave no layout of the old sources to be judged
            outputs = list(view_paths(root, cell_name, out).values())
            if not arguments.from_script:
                outputs.append(out / cell_name / f"{cell_name}.tcl")
            removed = remove_views(outputs)
            if removed:
                print(f"layout: {cell_name}: removed the earlier views, which no longer match the sources:"
                      f" {', '.join(os.path.relpath(path, root) for path in removed)}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
