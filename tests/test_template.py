"""Row template tests"""

import json
import os
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from anquo import layout, template
from anquo.geometry import LayoutError, Template

COMMITTED = template.COMMITTED
CASES = Path(__file__).parent / "cases" / "template"
INPUTS = (template.LEF, template.GDS, template.RULE_VALUES, template.LAYER_PROPERTIES)


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit cannot be read")
    return Path(os.environ["PDK_ROOT"]) / template.KIT


@pytest.fixture(scope="module")
def generated(kit):
    return template.generate(kit.parent)


def fake_pdk(root, kit, name=template.KIT, leave_out=None, replace=None):
    replace = replace or {}
    for relative in INPUTS:
        target = root / name / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if relative == leave_out:
            continue
        if relative in replace:
            replace[relative](kit / relative, target)
        else:
            target.symlink_to(kit / relative)
    return root


def edit_text(change):
    def write(source, target):
        target.write_text(change(source.read_text(encoding="utf-8")), encoding="utf-8")
    return write


def drop_rule(text):
    document = json.loads(text)
    del document["drc_rules"]["Cnt_b"]
    return json.dumps(document, indent=4)


def garble_line_3(text):
    lines = text.splitlines()
    lines[2] = lines[2].replace(":", " ")
    return "\n".join(lines)


def drop_site(text):
    start = text.index("SITE  CoreSite")
    return text[:start] + text[text.index("END  CoreSite") + len("END  CoreSite"):]


def rename_nand2_1(text):
    return text.replace("sg13g2_nand2_1", "sg13g2_nand2_x")


def cut_inv_1_vss_rail(source, target):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("sg13g2_inv_1")
    metal1 = layout.find_layer(8, 0)
    rail = db.Region(cell.shapes(metal1)) - db.Region(db.Box(700, -220, 740, 220))
    cell.shapes(metal1).clear()
    cell.shapes(metal1).insert(rail)
    layout.write(str(target))


def test_regenerated_template_matches_committed_file(generated, capsys):
    assert generated == COMMITTED.read_text(encoding="utf-8")
    assert template.main(["--check"]) == 0
    assert "matches the kit" in capsys.readouterr().out


def test_template_values_match_kit_cells(generated):
    values = tomllib.loads(generated)
    assert (values["site"]["width"], values["site"]["height"]) == (0.48, 3.78)
    assert values["rail"] == {"width": 0.44, "vss_y": 0.0, "vdd_y": 3.78}
    assert values["tap"]["contact_pitch"] == 0.48
    assert values["nwell"]["overhang"] == 0.24
    assert values["psd"]["overhang"] == 0.07


@pytest.mark.parametrize("filler", template.FILLERS)
def test_side_edges_match_the_fillers(kit, filler):
    # A filler stands between any two cells, so a cell's NWell and pSD must meet a filler's edges
    values = tomllib.loads(COMMITTED.read_text(encoding="utf-8"))
    layout = db.Layout()
    layout.read(str(kit / template.GDS))
    cell = layout.cell(filler)

    def boxes(key):
        layer, datatype = values["layers"][key]
        index = layout.find_layer(layer, datatype)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [tuple(round(value * layout.dbu, 3) for value in (box.bottom, box.top))
                for box in (polygon.bbox() for polygon in region.each())]

    assert boxes("nwell") == [(values["nwell"]["bottom"], values["nwell"]["top"])]
    assert tuple(values["psd"]["pmos"]) in boxes("psd")
    assert tuple(values["psd"]["tap"]) in boxes("psd")
    print(f"template: {filler} NWell from {values['nwell']['bottom']} um and pmos pSD from"
          f" {values['psd']['pmos'][0]} um, as the template")


def test_a_filler_with_two_nwell_shapes_fails(kit, tmp_path, capsys):
    def split_nwell(source, target):
        layout = db.Layout()
        layout.read(str(source))
        cell = layout.cell("sg13g2_fill_2")
        cell.shapes(layout.layer(31, 0)).insert(db.Box(0, 2500, 100, 2600).moved(0, 2000))
        layout.write(str(target))
    root = fake_pdk(tmp_path / "pdk", kit, replace={template.GDS: split_nwell})
    assert template.main(["--pdk-root", str(root), "--output", str(tmp_path / "row_template.toml")]) == 1
    assert "sg13g2_fill_2 has 2 NWell and 1 pmos pSD shapes" in capsys.readouterr().err


@pytest.mark.parametrize("setup, message", [
    pytest.param({"leave_out": template.GDS}, "sg13g2_stdcell.gds: file not found", id="missing GDS"),
    pytest.param({"leave_out": template.LEF}, "sg13g2_stdcell.lef: file not found", id="missing LEF"),
    pytest.param({"leave_out": template.RULE_VALUES}, "sg13g2_tech_default.json: file not found", id="missing JSON"),
    pytest.param({"replace": {template.RULE_VALUES: edit_text(drop_rule)}},
                 "sg13g2_tech_default.json: rule Cnt_b missing from drc_rules", id="JSON without Cnt_b"),
    pytest.param({"replace": {template.RULE_VALUES: edit_text(garble_line_3)}},
                 "sg13g2_tech_default.json: line 3: garbled JSON", id="garbled JSON line"),
    pytest.param({"name": "nokit"}, "no ihp-sg13g2 kit in this PDK root (found: nokit)", id="nokit PDK root"),
    pytest.param({"replace": {template.LEF: edit_text(drop_site)}},
                 "sg13g2_stdcell.lef: SITE CoreSite not found", id="LEF without site"),
    pytest.param({"replace": {template.LEF: edit_text(rename_nand2_1)}},
                 "sg13g2_stdcell.lef: cell sg13g2_nand2_1 not found", id="LEF without nand2_1"),
    pytest.param({"replace": {template.GDS: cut_inv_1_vss_rail}},
                 "sg13g2_stdcell.gds: sg13g2_inv_1 has no full-width Metal1 rail under its VSS label", id="inv_1 with a cut rail"),
])
def test_broken_kit_stops_with_message(setup, message, kit, tmp_path, capsys):
    root = fake_pdk(tmp_path / "pdk", kit, **setup)
    assert template.main(["--pdk-root", str(root), "--output", str(tmp_path / "row_template.toml")]) == 1
    error = capsys.readouterr().err
    assert message in error
    assert error.count("\n") == 1
    assert not (tmp_path / "row_template.toml").exists()


def test_check_fails_on_rail_width_5_nm_off(generated, tmp_path, capsys):
    changed = generated.replace("[rail]\nwidth = 0.44\n", "[rail]\nwidth = 0.445\n")
    assert changed != generated
    output = tmp_path / "row_template.toml"
    output.write_text(changed, encoding="utf-8")
    assert template.main(["--check", "--output", str(output)]) == 1
    line = generated.splitlines().index("width = 0.44") + 1
    assert f"at line {line} (file has 'width = 0.445', kit gives 'width = 0.44')" in capsys.readouterr().err


def test_a_pdk_root_that_is_the_kit_itself_stops_with_message(kit, tmp_path, capsys):
    root = fake_pdk(tmp_path / "pdk", kit)
    assert template.main(["--pdk-root", str(root / template.KIT), "--output", str(tmp_path / "row_template.toml")]) == 1
    assert "no ihp-sg13g2 kit in this PDK root (found: libs.ref, libs.tech)" in capsys.readouterr().err
    assert not (tmp_path / "row_template.toml").exists()


# Reading the template for the layout generator

def line_of(text, part):
    return text[:text.index(part)].count("\n") + 1


def variant(tmp_path, old, new):
    text = COMMITTED.read_text(encoding="utf-8")
    assert text.count(old) == 1, old
    path = tmp_path / "row_template.toml"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path, line_of(text, old)


def fails_at(path, line, reason):
    with pytest.raises(LayoutError) as caught:
        Template(path)
    print(f"template: {caught.value}")
    located = f"{path}:{line}: " if line else f"{path}: "
    assert str(caught.value) == located + reason


def test_the_committed_template_is_read(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    read = Template(COMMITTED)
    print(f"template: {read.site} {read.site_width} by {read.height} nm, {len(read.rules)} rules, kit under /opt/pdk")
    assert (read.site_width, read.height, read.grid) == (480, 3780, 5)
    assert read.layers["psd"] == (14, 0)


@pytest.mark.parametrize("case, line, reason", [
    ("nokit", 4, "kit nokit is not ihp-sg13g2, the kit the layout generator draws for"),
    ("other_library", 5, "library sg13g2_io is not sg13g2_stdcell, the library the template is read from"),
    ("kit_without_name", 3, "[kit] has no key name"),
    ("garbled_value", 5, "Invalid value"),
])
def test_a_bad_kit_table_fails_at_its_line(case, line, reason):
    fails_at(CASES / f"{case}.toml", line, reason)


def test_the_committed_template_under_nokit_fails(tmp_path):
    path, line = variant(tmp_path, 'name = "ihp-sg13g2"', 'name = "nokit"')
    fails_at(path, line, "kit nokit is not ihp-sg13g2, the kit the layout generator draws for")


def test_the_layout_generator_refuses_a_nokit_template(tmp_path, capsys):
    path = CASES / "nokit.toml"
    assert layout.main(["--template", str(path), "--out", str(tmp_path), "--script-only", "ANQ_GDFF_1"]) == 1
    error = capsys.readouterr().err
    assert error == f"layout: {path}:4: kit nokit is not ihp-sg13g2, the kit the layout generator draws for\n"
    assert not any(tmp_path.iterdir())


def test_a_pdk_root_without_the_kit_or_its_library_fails(tmp_path, monkeypatch):
    text = COMMITTED.read_text(encoding="utf-8")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails_at(COMMITTED, line_of(text, "name = "), f"kit ihp-sg13g2 not found under the PDK root {tmp_path}")
    (tmp_path / template.KIT / "libs.ref" / "sg13g2_io").mkdir(parents=True)
    fails_at(COMMITTED, line_of(text, "library = "),
             f"library sg13g2_stdcell not found in {tmp_path / template.KIT}")
    (tmp_path / template.KIT / "libs.ref" / template.LIBRARY).mkdir()
    assert Template(COMMITTED).site == "CoreSite"


@pytest.mark.parametrize("old, new, at, reason", [
    pytest.param("contact_pitch = 0.48\n", "", "[tap]", "[tap] has no key contact_pitch", id="missing key"),
    pytest.param("[edge]\n", "", None, "no [edge] table", id="missing table"),
    pytest.param("[site]\nname = \"CoreSite\"\nwidth = 0.48", "[site]\nname = \"CoreSite\"\nwidth = \"0.48\"",
                 'width = "0.48"', "[site] width is not a length in um ('0.48')", id="quoted length"),
    pytest.param("vss = [-0.15, 0.15]", "vss = [-0.15]", "vss = [-0.15]", "[tap] vss is not a pair of lengths in um ([-0.15])",
                 id="single value pair"),
    pytest.param("psd = [14, 0]", "psd = [14]", "psd = [14]", "[layers] psd is not a GDS layer and datatype ([14])",
                 id="layer without datatype"),
    pytest.param("top = 4.17\n", "top = 4.17\ntop = 4.2\n", "top = 4.2", "Cannot overwrite a value", id="key twice"),
])
def test_a_bad_template_value_fails_at_its_line(tmp_path, old, new, at, reason):
    path, _ = variant(tmp_path, old, new)
    fails_at(path, at and line_of(path.read_text(encoding="utf-8"), at), reason)
