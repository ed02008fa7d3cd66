"""Layout generator tests"""

import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from anquo.floorplan import read_floorplan
from anquo.geometry import Box, LayoutError, Template, nm
from anquo.layout import CellLayout, main
from anquo.placement import best_orientation
from anquo.topology import read_topology

CASES = Path(__file__).parent / "cases" / "layout"
TEMPLATE = Path(__file__).parent.parent / "tech" / "row_template.toml"
CELLS = ("ANQ_INV", "ANQ_BUF")
CONTACTS = ("ndiffc", "pdiffc", "polycont", "psc", "nsc")
DIFFUSIONS = {"ndiffc": "ndiff", "pdiffc": "pdiff", "psc": "psd", "nsc": "nsd"}


@pytest.fixture(scope="module")
def template():
    return Template(TEMPLATE)


def cell_files(root, name):
    folder = Path(root) / "cells" / name
    return folder / f"{name}.topology", folder / f"{name}.floorplan"


def copy_cell(root, name):
    shutil.copytree(CASES / "cells" / name, Path(root) / "cells" / name)
    return cell_files(root, name)


def build(topology, floorplan, template):
    cell = read_topology(topology)
    layout = CellLayout(cell, read_floorplan(floorplan, cell), template)
    layout.place()
    layout.wire()
    layout.finish()
    print(f"{cell.name}: {layout.sites} sites, wired in {layout.result.iterations} passes")
    return layout


@pytest.fixture(scope="module", params=CELLS)
def layout(request, template):
    return build(*cell_files(CASES, request.param), template)


def shapes_on(layout, *layers):
    return [(layer, box, net) for layer, box, net, _ in layout.shapes if layer in layers]


def region(boxes):
    merged = db.Region()
    for box in boxes:
        merged.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    return merged.merged()


def run(argv, capsys):
    code = main([str(item) for item in argv])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


# geometry against the row template
def test_rails_are_template_wide_on_both_rows(layout, template):
    half = template.rail // 2
    rails = sorted((net, box) for _, box, net in shapes_on(layout, "metal1")
                   if box.x1 <= 0 and box.x2 >= layout.width)
    assert rails == [("VDD", Box(0, template.height - half, layout.width, template.height + half)),
                     ("VSS", Box(0, -half, layout.width, half))]


def test_nwell_spans_template_rows_and_overhang(layout, template):
    bottom, top, overhang = template.nwell
    wells = [box for _, box, _ in shapes_on(layout, "nwell")]
    assert wells == [Box(-overhang, bottom, layout.width + overhang, top)]


def test_every_contact_is_cnt_a_square(layout, template):
    size = template.rule("Cnt_a")
    contacts = shapes_on(layout, *CONTACTS)
    assert {layer for layer, _, _ in contacts} == set(CONTACTS)
    wrong = [(layer, box) for layer, box, _ in contacts if (box.width(), box.height()) != (size, size)]
    assert not wrong


def test_width_is_whole_sites(layout, template):
    assert layout.sites >= 1
    assert layout.width == layout.sites * template.site_width


def test_diffusion_contacts_inside_diffusion_by_cnt_c(layout, template):
    enclosure = template.rule("Cnt_c")
    checked = 0
    for contact, diffusion in DIFFUSIONS.items():
        for _, box, net in shapes_on(layout, contact):
            owned = region(other for _, other, owner in shapes_on(layout, diffusion) if owner == net)
            outside = region([box.grown(enclosure)]) - owned
            assert outside.is_empty(), f"{contact} {box} of {net} lies less than {enclosure} nm inside {diffusion}"
            checked += 1
    assert checked >= 4


def test_wide_nmos_places_and_wires(tmp_path, template):
    topology, floorplan = copy_cell(tmp_path, "ANQ_INV")
    text = topology.read_text()
    assert "VSS     VSS   0.42" in text, f"MN1 not found in {topology}"
    topology.write_text(text.replace("VSS     VSS   0.42", "VSS     VSS   0.74"))
    layout = build(topology, floorplan, template)
    gates = [box for _, box, _ in shapes_on(layout, "nmos")]
    assert [box.height() for box in gates] == [740]
    assert layout.result.pins.keys() == {"A", "Y"}


# device orientation
@pytest.mark.parametrize("order", [("MN1", "MN2"), ("MN2", "MN1")], ids=["MN1_first", "MN2_first"])
def test_two_inverters_share_vss(order):
    cell = read_topology(cell_files(CASES, "ANQ_BUF")[0])
    sides = best_orientation([(cell.device(name), 0) for name in order])
    first, second = order
    print(sides)
    assert sides[first][1] == sides[second][0] == "VSS"


# command line
@pytest.mark.magic
def test_full_run_writes_script_lef_and_gds(tmp_path, template, capsys):
    assert shutil.which("magic"), "magic is not on PATH"

    # remove the GDS of an earlier run
    gds = CASES / "build" / "gds" / "ANQ_INV.gds"
    gds.unlink(missing_ok=True)

    code, out, _ = run(["--root", CASES, "--out", tmp_path, "ANQ_INV"], capsys)
    assert code == 0
    assert "layout: wrote build/gds/ANQ_INV.gds" in out
    assert (tmp_path / "ANQ_INV" / "ANQ_INV.tcl").is_file()

    # check the abstract
    lef = (tmp_path / "ANQ_INV" / "ANQ_INV.lef").read_text()
    assert "MACRO ANQ_INV" in lef and f"SITE {template.site} ;" in lef
    width, height = (nm(float(value)) for value in re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    assert height == template.height
    assert width > 0 and width % template.site_width == 0

    # check the GDS and its implants
    library = db.Layout()
    library.read(str(gds))
    cell = library.cell("ANQ_INV")
    assert cell is not None
    implant = library.find_layer(*template.layers["psd"])
    assert implant is not None and not cell.shapes(implant).is_empty()


def test_missing_template_exits_1(tmp_path, capsys):
    absent = tmp_path / "absent.toml"
    code, _, err = run(["--root", CASES, "--out", tmp_path, "--template", absent, "--script-only", "ANQ_INV"],
                       capsys)
    assert code == 1
    assert err.startswith(f"layout: {absent}: row template not found")


def test_missing_topology_exits_1(tmp_path, capsys):
    topology, _ = copy_cell(tmp_path, "ANQ_INV")
    topology.unlink()
    code, _, err = run(["--root", tmp_path, "--out", tmp_path / "out", "--script-only", "ANQ_INV"], capsys)
    assert code == 1
    assert err.startswith(f"layout: {topology}: topology file not found")
    assert not (tmp_path / "out" / "ANQ_INV" / "ANQ_INV.tcl").exists()


def test_garbled_floorplan_exits_1(tmp_path, capsys):
    _, floorplan = copy_cell(tmp_path, "ANQ_INV")
    floorplan.write_text(floorplan.read_text().replace("column", "colunm"))
    code, _, err = run(["--root", tmp_path, "--out", tmp_path / "out", "--script-only", "ANQ_INV"], capsys)
    assert code == 1
    assert err.startswith(f"layout: {floorplan}:5: unknown keyword 'colunm'")
    assert not (tmp_path / "out" / "ANQ_INV" / "ANQ_INV.tcl").exists()


def test_from_script_without_fixed_bbox_exits_1(tmp_path, capsys):
    copy_cell(tmp_path, "ANQ_INV")
    code, _, _ = run(["--root", tmp_path, "--out", tmp_path / "cells", "--script-only", "ANQ_INV"], capsys)
    assert code == 0
    script = tmp_path / "cells" / "ANQ_INV" / "ANQ_INV.tcl"
    lines = script.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("property FIXED_BBOX")]
    assert len(kept) == len(lines) - 1
    script.write_text("".join(kept))

    code, out, err = run(["--root", tmp_path, "--from-script", "ANQ_INV"], capsys)
    assert code == 1
    assert "FIXED_BBOX" in err and err.startswith("layout: ")
    assert "layout: magic" not in out


def test_default_output_leaves_the_committed_views_alone(tmp_path, capsys):
    copy_cell(tmp_path, "ANQ_INV")
    committed = tmp_path / "cells" / "ANQ_INV" / "ANQ_INV.tcl"
    committed.write_text("# committed script\n")
    code, _, _ = run(["--root", tmp_path, "--script-only", "ANQ_INV"], capsys)
    assert code == 0
    assert committed.read_text() == "# committed script\n"
    assert (tmp_path / "build" / "cells" / "ANQ_INV" / "ANQ_INV.tcl").is_file()


def earlier_views(root):
    views = [root / "build" / "gds" / "ANQ_INV.gds", root / "build" / "magic" / "ANQ_INV.gds",
             root / "build" / "cells" / "ANQ_INV" / "ANQ_INV.lef"]
    for path in views:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier build\n")
    return views


def test_an_empty_pdk_root_stops_before_routing_and_keeps_the_views(tmp_path, capsys, monkeypatch):
    root = tmp_path / "project"
    copy_cell(root, "ANQ_INV")
    views = earlier_views(root)
    empty = tmp_path / "empty_pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    code, out, err = run(["--root", root, "ANQ_INV"], capsys)
    assert code == 1
    assert str(empty) in err
    assert "wired in" not in out and "layout: magic" not in out
    assert [path.read_text() for path in views] == ["earlier build\n"] * 3
    assert not (root / "build" / "cells" / "ANQ_INV" / "ANQ_INV.tcl").exists()


def test_magic_missing_from_path_stops_before_routing(tmp_path, capsys, monkeypatch):
    root = tmp_path / "project"
    copy_cell(root, "ANQ_INV")
    views = earlier_views(root)
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    code, out, err = run(["--root", root, "ANQ_INV"], capsys)
    assert code == 1
    assert "magic not found on PATH" in err
    assert "wired in" not in out
    assert [path.read_text() for path in views] == ["earlier build\n"] * 3


def test_a_failed_rebuild_leaves_no_earlier_layout_to_judge(tmp_path, capsys, monkeypatch):
    root = tmp_path / "project"
    copy_cell(root, "ANQ_INV")
    code, _, _ = run(["--root", root, "--out", root / "cells", "--script-only", "ANQ_INV"], capsys)
    assert code == 0
    views = earlier_views(root)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "magic").symlink_to(CASES / "magic" / "drc_errors.sh")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    code, _, err = run(["--root", root, "--from-script", "ANQ_INV"], capsys)
    assert code == 1
    assert "Magic finds 3 DRC errors" in err
    assert "removed the earlier views" in err
    assert not any(path.exists() for path in views)
    assert not list((root / "build").rglob("*.partial"))


# floorplan width limit
@pytest.fixture(scope="module")
def needed_sites(template):
    return build(*cell_files(CASES, "ANQ_INV"), template).sites


def inverter_with_width(root, sites):
    topology, floorplan = copy_cell(root, "ANQ_INV")
    floorplan.write_text(floorplan.read_text() + f"width {sites}\n")
    return topology, floorplan


def test_width_one_site_short_fails(tmp_path, template, needed_sites):
    topology, floorplan = inverter_with_width(tmp_path, needed_sites - 1)
    with pytest.raises(LayoutError) as caught:
        build(topology, floorplan, template)
    message = str(caught.value)
    print(message)
    numbers = re.findall(r"\b\d+\b", message)
    assert str(needed_sites) in numbers and str(needed_sites - 1) in numbers, message


def test_width_exactly_needed_passes(tmp_path, template, needed_sites):
    layout = build(*inverter_with_width(tmp_path, needed_sites), template)
    assert layout.sites == needed_sites


def shifted_template(tmp_path, bottom):
    text = TEMPLATE.read_text()
    text = re.sub(r"(?m)^vdd = \[3\.63, 3\.93\]$", f"vdd = [{bottom}, 3.93]", text)
    assert f"vdd = [{bottom}, 3.93]" in text
    path = tmp_path / "row_template.toml"
    path.write_text(text)
    return Template(path)


def test_five_tracks_fit_at_least_pitch(tmp_path):
    inverter = read_topology(cell_files(CASES, "ANQ_INV")[0])
    layout = CellLayout(inverter, read_floorplan(cell_files(CASES, "ANQ_INV")[1], inverter),
                        shifted_template(tmp_path, 3.55))
    tracks = layout.levels_y[1:-1]
    assert min(b - a for a, b in zip(tracks, tracks[1:])) == 365


def test_five_tracks_fail_one_grid_step_lower(tmp_path):
    inverter = read_topology(cell_files(CASES, "ANQ_INV")[0])
    with pytest.raises(LayoutError, match="too little room for five tracks"):
        CellLayout(inverter, read_floorplan(cell_files(CASES, "ANQ_INV")[1], inverter),
                   shifted_template(tmp_path, 3.545))


# track budget
def inverter_with_nmos(tmp_path, width_nm):
    root = tmp_path / f"nmos_{width_nm}"
    shutil.rmtree(root, ignore_errors=True)
    topology, floorplan = copy_cell(root, "ANQ_INV")
    text = topology.read_text()
    topology.write_text(text.replace("VSS     VSS   0.42", f"VSS     VSS   {width_nm / 1000:.3f}"))
    cell = read_topology(topology)
    return cell, read_floorplan(floorplan, cell)


def test_budget_takes_track_1_at_its_widest_nmos_and_not_a_grid_step_wider(tmp_path, template):
    cell, plan = inverter_with_nmos(tmp_path, 420)
    layout = CellLayout(cell, plan, template)
    layout.place()
    rules = template.rules
    y = layout.levels_y[1]
    half = layout.contact // 2

    # The gate contact's cut keeps Cnt_e and its pad Gat_d from the top of the nmos diffusion
    widest = min(y - half - rules["Cnt_e"], y - 150 - rules["Gat_d"]) - layout.y_nmos
    widest -= widest % template.grid
    found = {}
    for width in (widest, widest + template.grid):
        cell, plan = inverter_with_nmos(tmp_path, width)
        layout = CellLayout(cell, plan, template)
        layout.place()
        found[width] = next(iter(layout.track_budget().values()))
        print(f"budget: nmos {width} nm takes gate contacts on tracks {found[width]}")
    assert 1 in found[widest]
    assert 1 not in found[widest + template.grid]


def test_metal1_over_a_wide_diffusion_keeps_the_contact_spacing(tmp_path, template):
    cell, plan = inverter_with_nmos(tmp_path, 740)
    layout = CellLayout(cell, plan, template)
    layout.place()
    layout.wire()
    layout.finish()
    spacing = template.rules["M1_b"]
    metal = [(box, net) for _, box, net in shapes_on(layout, "metal1")]
    contacts = [box for _, box, _ in shapes_on(layout, "ndiffc")]
    over = [(box, net) for box, net in metal
            if box.y1 < layout.y_nmos + 740 and box.y2 > layout.y_nmos + layout.contact]
    assert over, "no Metal1 runs over the wide nmos diffusion, so the test judges nothing"
    for box, net in over:
        for cut in contacts:
            pad = cut.grown(template.rules["M1_c1"])
            if box.distance(pad) > 0:
                assert box.distance(pad) >= spacing, f"{net} Metal1 {box} is {box.distance(pad)} nm from {pad}"
