import argparse
import json
import math
import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from codtank import schematic  # noqa: E402
from codtank.schematic import SchematicError, annotate, annotate_file  # noqa: E402

FROZEN = CASES / "annotate_lna_core.sch"
DESIGN = CASES / "annotate_lna_core.json"
LIVE = ROOT / "xschem" / "lna_core.sch"


def frozen_text():
    return FROZEN.read_bytes().decode()


def frozen_sizes():
    return json.loads(DESIGN.read_text())["schematic"]["lna_core"]


def instance_line(text, name):
    lines = [line for line in text.splitlines() if f"{{name={name} " in line]
    assert len(lines) == 1, name
    return lines[0]


def written(text, name, attribute):
    return re.search(rf"\s{attribute}=(\S+)", instance_line(text, name)).group(1)


def write_design(path, cell_sizes, cell="lna_core"):
    path.write_text(json.dumps({"schematic": {cell: cell_sizes}}))
    return path


def sizes_in(text):
    """Sizes of every sized instance, read with this test's own parser."""
    sizes = {}
    for line in text.splitlines():
        match = re.match(r"C \{sg13g2_pr/\S+\.sym\} .* \{name=(\S+) (.*)\}$", line)
        if not match:
            continue
        values = dict(token.split("=", 1) for token in match.group(2).split())
        sizes[match.group(1)] = {}
        for attribute in ("w", "l", "ng"):
            if attribute not in values:
                continue
            value = values[attribute]
            if attribute == "ng":
                sizes[match.group(1)][attribute] = int(value)
            elif value.endswith("u"):
                sizes[match.group(1)][attribute] = float(value[:-1]) * 1e-6
            else:
                sizes[match.group(1)][attribute] = float(value)
    return sizes


# ROUND TRIP
def test_frozen_schematic_with_its_own_sizes_is_unchanged():
    assert annotate(frozen_text(), frozen_sizes()) == frozen_text()


def test_live_schematic_with_its_own_sizes_is_unchanged():
    text = LIVE.read_bytes().decode()
    sizes = sizes_in(text)
    assert len(sizes) == 12
    assert annotate(text, sizes) == text


def test_equal_value_keeps_its_spelling():
    text = annotate(frozen_text(), {"CC_p": {"w": 14e-6}, "RB_p": {"l": 20e-6}})
    assert written(text, "CC_p", "w") == "14.0e-6"
    assert written(text, "RB_p", "l") == "20.0e-6"


def test_crlf_line_ends_are_kept():
    text = frozen_text().replace("\n", "\r\n")
    result = annotate(text, {"M2_p": {"w": 24e-6}})
    assert result == text.replace("w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}\r\nC {lab_pin.sym} 320",
                                  "w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}\r\nC {lab_pin.sym} 320")


# SINGLE CHANGE
@pytest.mark.parametrize("name, attribute, value, old, new", [
    ("M1A_p", "w", 2e-4, "w=195u", "w=200u"),
    ("M1B_n", "ng", 40, "ng=39", "ng=40"),
    ("M2_n", "l", 0.15e-6, "l=0.13u", "l=0.15u"),
    ("CC_p", "w", 15e-6, "w=14.0e-6", "w=15u"),
    ("CC_n", "l", 12.5e-6, "l=14.0e-6", "l=12.5u"),
    ("RB_n", "l", 25e-6, "l=20.0e-6", "l=25u"),
])
def test_changed_size_changes_only_that_attribute(name, attribute, value, old, new):
    before = frozen_text().splitlines(keepends=True)
    after = annotate(frozen_text(), {name: {attribute: value}}).splitlines(keepends=True)
    assert len(after) == len(before)
    changed = [index for index, (first, second) in enumerate(zip(before, after)) if first != second]
    assert len(changed) == 1
    line = before[changed[0]]
    assert f"name={name} " in line
    assert line.count(f" {old} ") == 1
    assert after[changed[0]] == line.replace(f" {old} ", f" {new} ")


def test_all_attributes_of_one_instance_change_together():
    text = annotate(frozen_text(), {"M1A_n": {"w": 180e-6, "l": 0.14e-6, "ng": 36}})
    assert instance_line(text, "M1A_n") == (
        "C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 "
        "{name=M1A_n l=0.14u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}")


# DIFFERENTIAL SIDES
@pytest.mark.parametrize("p_width, n_width", [(180e-6, 210e-6), (210e-6, 180e-6)])
def test_p_and_n_sizes_land_on_their_own_instances(p_width, n_width):
    sizes = {"M1A_p": {"w": p_width}, "M1A_n": {"w": n_width},
             "RB_p": {"l": p_width / 10}, "RB_n": {"l": n_width / 10}}
    text = annotate(frozen_text(), sizes)
    assert written(text, "M1A_p", "w") == schematic.format_value("w", p_width)
    assert written(text, "M1A_n", "w") == schematic.format_value("w", n_width)
    assert written(text, "RB_p", "l") == schematic.format_value("l", p_width / 10)
    assert written(text, "RB_n", "l") == schematic.format_value("l", n_width / 10)
    assert written(text, "M1B_p", "w") == "195u"
    assert written(text, "M1B_n", "w") == "195u"


# FORMATTING
@pytest.mark.parametrize("value, text", [
    (1.3e-7, "0.13u"),
    (1.95e-4, "195u"),
    (1.4e-5, "14u"),
    (5e-7, "0.5u"),
    (2e-5, "20u"),
    (1.23456789e-6, "1.23457u"),
    (1.234564e-6, "1.23456u"),
    (1.2345678e-3, "1234.57u"),
    (1.2345678, "1234570u"),
    (1.5e-12, "0.0000015u"),
])
def test_length_written_in_micrometres(value, text):
    assert written(annotate(frozen_text(), {"M1A_p": {"l": value}}), "M1A_p", "l") == text


def test_ng_written_as_plain_integer():
    assert written(annotate(frozen_text(), {"M1A_p": {"ng": 41}}), "M1A_p", "ng") == "41"


def test_integral_float_ng_written_as_integer():
    assert written(annotate(frozen_text(), {"M1A_p": {"ng": 41.0}}), "M1A_p", "ng") == "41"


def test_m_never_changes():
    text = annotate(frozen_text(), {"M2_p": {"w": 30e-6, "l": 0.2e-6, "ng": 6}})
    assert " m=1 " in instance_line(text, "M2_p")


# LIMITS
def test_smallest_ng_passes():
    assert written(annotate(frozen_text(), {"M2_p": {"ng": 1}}), "M2_p", "ng") == "1"


def test_tiny_positive_length_passes():
    assert written(annotate(frozen_text(), {"M2_p": {"w": 1e-12}}), "M2_p", "w") == "0.000001u"


@pytest.mark.parametrize("attribute, value, reason", [
    ("w", 0.0, "positive and finite"),
    ("w", -1e-6, "positive and finite"),
    ("l", math.inf, "positive and finite"),
    ("l", math.nan, "positive and finite"),
    ("ng", 0, "positive and finite"),
    ("ng", -4, "positive and finite"),
    ("ng", 39.5, "must be an integer"),
    ("ng", "39", "must be a number"),
    ("ng", True, "must be a number"),
    ("w", "195u", "must be a number"),
    ("w", None, "must be a number"),
])
def test_bad_value_fails(attribute, value, reason):
    with pytest.raises(SchematicError, match=rf"^M1B_p: {attribute} .*{reason}"):
        annotate(frozen_text(), {"M1B_p": {attribute: value}})


# SCHEMATIC ERRORS
def test_missing_instance_fails():
    with pytest.raises(SchematicError, match="^M3_p: instance is not in the schematic"):
        annotate(frozen_text(), {"M1A_p": {"w": 2e-4}, "M3_p": {"w": 2e-4}})


def test_instance_placed_twice_fails():
    line = instance_line(frozen_text(), "M2_n")
    text = frozen_text().replace(line, line + "\n" + line.replace(" 460 -120 ", " 560 -120 "))
    with pytest.raises(SchematicError, match="^M2_n: instance is placed 2 times"):
        annotate(text, {"M2_n": {"w": 24e-6}})


def test_attribute_missing_from_instance_fails():
    with pytest.raises(SchematicError, match="^CC_p: ng is not an attribute of this instance"):
        annotate(frozen_text(), {"CC_p": {"w": 15e-6, "ng": 2}})


def test_attribute_given_twice_fails():
    text = frozen_text().replace("{name=RB_p w=0.5e-6 ", "{name=RB_p w=0.5e-6 w=0.6e-6 ")
    with pytest.raises(SchematicError, match="^RB_p: w is given 2 times"):
        annotate(text, {"RB_p": {"w": 1e-6}})


@pytest.mark.parametrize("attribute", ["m", "nf", "model", "name"])
def test_unknown_attribute_fails(attribute):
    with pytest.raises(SchematicError, match=f"^M1A_p: {attribute} cannot be annotated"):
        annotate(frozen_text(), {"M1A_p": {attribute: 1}})


def test_sizes_not_an_object_fails():
    with pytest.raises(SchematicError, match="^M1A_p: sizes must be an object"):
        annotate(frozen_text(), {"M1A_p": [1.95e-4, 1.3e-7, 39]})


def test_unclosed_brace_fails():
    text = frozen_text().replace("spiceprefix=X b=0 m=1}\nC {lab_pin.sym} 920", "spiceprefix=X b=0 m=1\n")
    with pytest.raises(SchematicError, match="never closed"):
        annotate(text, {"RB_n": {"w": 1e-6}})


def test_property_in_text_record_is_not_an_instance():
    text = frozen_text() + "T {name=M9_p w=1u} 40 -760 0 0 0.4 0.4 {}\n"
    with pytest.raises(SchematicError, match="^M9_p: instance is not in the schematic"):
        annotate(text, {"M9_p": {"w": 2e-6}})


def test_multiline_property_string_is_read():
    text = frozen_text().replace("{name=M2_p l=0.13u w=20u ng=4 m=1 ",
                                 "{name=M2_p\nl=0.13u\nw=20u ng=4 m=1 descr=\"a \\{b\" ")
    result = annotate(text, {"M2_p": {"w": 22e-6}})
    assert result == text.replace("\nw=20u ng=4", "\nw=22u ng=4")


# FILES
def test_file_written_to_new_output(tmp_path):
    output = tmp_path / "out" / "lna_core.sch"
    assert annotate_file(DESIGN, "lna_core", FROZEN, output) == 10
    assert output.read_bytes() == FROZEN.read_bytes()


def test_file_annotated_in_place_keeps_its_mode(tmp_path):
    path = tmp_path / "lna_core.sch"
    path.write_bytes(FROZEN.read_bytes())
    path.chmod(0o640)
    sizes = frozen_sizes()
    sizes["M2_p"]["w"] = 24e-6
    annotate_file(write_design(tmp_path / "lna.json", sizes), "lna_core", path, path)
    assert written(path.read_text(), "M2_p", "w") == "24u"
    assert path.stat().st_mode & 0o777 == 0o640
    assert sorted(os.listdir(tmp_path)) == ["lna.json", "lna_core.sch"]


def test_linked_output_is_written_through_its_link(tmp_path):
    target = tmp_path / "lna_core.sch"
    target.write_bytes(FROZEN.read_bytes())
    link = tmp_path / "link.sch"
    link.symlink_to(target.name)
    annotate_file(write_design(tmp_path / "lna.json", {"CC_n": {"l": 16e-6}}), "lna_core", link, link)
    assert link.is_symlink()
    assert written(target.read_text(), "CC_n", "l") == "16u"


def test_failure_leaves_existing_output_untouched(tmp_path):
    output = tmp_path / "lna_core.sch"
    output.write_text("old contents\n")
    design = write_design(tmp_path / "lna.json", {"M1A_p": {"w": 2e-4}, "M3_p": {"w": 2e-4}})
    with pytest.raises(SchematicError, match="M3_p"):
        annotate_file(design, "lna_core", FROZEN, output)
    assert output.read_text() == "old contents\n"
    assert sorted(os.listdir(tmp_path)) == ["lna.json", "lna_core.sch"]


def test_failure_creates_no_output(tmp_path):
    design = write_design(tmp_path / "lna.json", {"M1A_p": {"ng": 39.5}})
    with pytest.raises(SchematicError, match="M1A_p: ng"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "lna_core.sch")
    assert sorted(os.listdir(tmp_path)) == ["lna.json"]


def test_error_names_the_schematic_file(tmp_path):
    design = write_design(tmp_path / "lna.json", {"CC_n": {"ng": 2}})
    with pytest.raises(SchematicError, match=f"^{re.escape(str(FROZEN))}: CC_n: ng"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "lna_core.sch")


# DESIGN FILE ERRORS
def test_missing_design_fails(tmp_path):
    with pytest.raises(SchematicError, match="none.json is missing"):
        annotate_file(tmp_path / "none.json", "lna_core", FROZEN, tmp_path / "out.sch")
    assert not (tmp_path / "out.sch").exists()


def test_truncated_design_fails(tmp_path):
    design = tmp_path / "lna.json"
    design.write_text(DESIGN.read_text()[:200])
    with pytest.raises(SchematicError, match="lna.json is unreadable"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "out.sch")
    assert not (tmp_path / "out.sch").exists()


def test_design_not_an_object_fails(tmp_path):
    design = tmp_path / "lna.json"
    design.write_text("[]")
    with pytest.raises(SchematicError, match="lna.json has no key 'schematic'"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "out.sch")


def test_design_without_schematic_key_fails(tmp_path):
    design = tmp_path / "lna.json"
    design.write_text(json.dumps({"devices": frozen_sizes()}))
    with pytest.raises(SchematicError, match="lna.json has no key 'schematic'"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "out.sch")


def test_design_without_cell_key_fails(tmp_path):
    design = write_design(tmp_path / "lna.json", frozen_sizes(), cell="lna_bias")
    with pytest.raises(SchematicError, match=r"lna.json has no key 'schematic\.lna_core'"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "out.sch")


def test_design_with_empty_cell_fails(tmp_path):
    design = write_design(tmp_path / "lna.json", {})
    with pytest.raises(SchematicError, match="holds no instances"):
        annotate_file(design, "lna_core", FROZEN, tmp_path / "out.sch")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="none.sch is missing"):
        annotate_file(DESIGN, "lna_core", tmp_path / "none.sch", tmp_path / "out.sch")
    assert not (tmp_path / "out.sch").exists()


def test_schematic_not_utf8_fails(tmp_path):
    path = tmp_path / "lna_core.sch"
    path.write_bytes(FROZEN.read_bytes() + b"\xff\xfe\n")
    with pytest.raises(SchematicError, match="lna_core.sch is unreadable"):
        annotate_file(DESIGN, "lna_core", path, path)


# COMMAND
def parser():
    parser = argparse.ArgumentParser(prog="codtank")
    commands = parser.add_subparsers(dest="command", required=True)
    schematic.register(commands)
    return parser


def test_command_defaults():
    arguments = parser().parse_args(["annotate"])
    assert arguments.design == ROOT / "build" / "design" / "lna.json"
    assert arguments.cell == "lna_core"
    assert arguments.schematic is None
    assert arguments.output is None


def test_command_annotates_in_place(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "lna_core.sch"
    path.write_bytes(FROZEN.read_bytes())
    sizes = frozen_sizes()
    sizes["RB_n"]["w"] = 0.7e-6
    write_design(tmp_path / "lna.json", sizes)
    arguments = parser().parse_args(["annotate", "--design", "lna.json", "--schematic", "lna_core.sch"])
    assert arguments.run(arguments) == 0
    assert capsys.readouterr().out == "annotate: 10 instances of lna_core written to lna_core.sch\n"
    assert written(path.read_text(), "RB_n", "w") == "0.7u"


def test_command_reads_the_cell_schematic_by_default(tmp_path, capsys):
    output = tmp_path / "lna_core.sch"
    text = LIVE.read_bytes().decode()
    arguments = parser().parse_args(["annotate", "--design", str(DESIGN), "--output", str(output)])
    assert arguments.run(arguments) == 0
    assert capsys.readouterr().out.startswith("annotate: 10 instances of lna_core written to ")
    assert output.read_bytes().decode() == annotate(text, frozen_sizes())
    assert LIVE.read_bytes().decode() == text


def test_command_failure_raises_schematic_error(tmp_path):
    output = tmp_path / "lna_core.sch"
    arguments = parser().parse_args(["annotate", "--design", str(DESIGN), "--cell", "lna_bias",
                                     "--schematic", str(FROZEN), "--output", str(output)])
    with pytest.raises(SchematicError, match="'schematic.lna_bias'"):
        arguments.run(arguments)
    assert not output.exists()
