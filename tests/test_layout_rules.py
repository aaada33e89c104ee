import json
import math
import os
import random
import re
import subprocess
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

import make_layout_cases as cases
from conftest import PostRun
from wattsense import layout_rules

FIGURES = ["lu_b_max_um", "wide_space_violations", "wide_pairs_checked"]
POINT = re.compile(r"farthest N\+ point \(([-\d.]+), ([-\d.]+)\) um")


@pytest.fixture
def run_rules(capsys):
    def run(*paths):
        arguments = [str(path) for path in paths]
        returncode = layout_rules.main(arguments)
        captured = capsys.readouterr()
        return PostRun(subprocess.CompletedProcess(arguments, returncode, captured.out,
                                                   captured.err))
    return run


def assert_measured(run):
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()[-3:]] == FIGURES
    for line in run.stdout.splitlines()[:-3]:
        assert " = " not in line, line


def assert_failed(run):
    assert run.returncode != 0
    assert run.figures == {}
    assert run.stderr.strip()


# LU.b

@pytest.mark.parametrize("tie_side", ["left", "right"])
@pytest.mark.parametrize("reach", [19.9, 20.1])
def test_lu_b_reach(run_rules, tmp_path, reach, tie_side):
    expected = cases.reach_case(tmp_path / "reach.gds", reach, tie_side)
    run = run_rules(tmp_path / "reach.gds")
    assert_measured(run)
    assert run.figures["lu_b_max_um"] == pytest.approx(expected, abs=0.01)
    assert (run.figures["lu_b_max_um"] > 20) == (reach > 20)


@pytest.mark.parametrize("reach", [19.9, 20.1])
def test_lu_b_farthest_point_mid_strip(run_rules, tmp_path, reach):
    point = cases.midstrip_case(tmp_path / "midstrip.gds", reach)
    run = run_rules(tmp_path / "midstrip.gds")
    assert_measured(run)
    assert run.figures["lu_b_max_um"] == pytest.approx(math.hypot(point[0], 3.0), abs=0.01)
    assert run.figures["lu_b_max_um"] == pytest.approx(reach, abs=0.01)

    # the corners of the strip lie 3 um and 5 um from a tie
    x, y = map(float, POINT.search(run.stdout).groups())
    assert (x, y) == pytest.approx(point, abs=0.02)


def test_lu_b_ignores_nplus_and_pplus_inside_nwell(run_rules, tmp_path):
    far = 80.0
    extra = (cases.nplus(far, 0.0, far + 1.0, 1.0)
             + cases.tie(20.0, 0.0, 21.0, 1.0)
             + [cases.rectangle("NWell", far - 2.0, -2.0, far + 3.0, 3.0),
                cases.rectangle("NWell", 19.5, -2.0, 23.0, 3.0)])
    expected = cases.reach_case(tmp_path / "wells.gds", 19.9, extra=extra)
    run = run_rules(tmp_path / "wells.gds")
    assert_measured(run)
    assert run.figures["lu_b_max_um"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("cover", [None, "NWell", "PWell.block"])
def test_lu_b_without_tie_fails(run_rules, tmp_path, cover):
    run = run_rules(cases.untied_case(tmp_path / "untied.gds", cover))
    assert_failed(run)
    assert "no substrate tie" in run.stderr


def test_lu_b_worst_over_files(run_rules, tmp_path):
    expected = cases.reach_case(tmp_path / "reach.gds", 19.9)
    cases.wide_pair_case(tmp_path / "wide.gds", "M1.e", 0.3)
    for order in ((tmp_path / "reach.gds", tmp_path / "wide.gds"),
                  (tmp_path / "wide.gds", tmp_path / "reach.gds")):
        run = run_rules(*order)
        assert_measured(run)
        assert run.figures["lu_b_max_um"] == pytest.approx(expected, abs=0.01)
        assert run.figures["wide_pairs_checked"] == 1


def test_lu_b_ties_serve_only_their_own_cell(run_rules, tmp_path):
    cases.reach_case(tmp_path / "reach.gds", 10.0)
    cases.untied_case(tmp_path / "untied.gds")
    assert_failed(run_rules(tmp_path / "reach.gds", tmp_path / "untied.gds"))

    tied = cases.nplus(0, 0, 5, 1) + cases.tie(-2, 0, -1, 1) + [cases.rectangle("Metal1", 0, 3, 0.2, 3.2)]
    untied = cases.nplus(0, 0, 5, 1)
    assert_failed(run_rules(cases.write(tmp_path / "two_tops.gds", tied, untied)))


def test_anchor_lu_b(run_rules, tmp_path):
    run = run_rules(cases.wide_pair_case(tmp_path / "wide.gds", "M1.e", 0.3))
    assert_measured(run)
    assert run.figures["lu_b_max_um"] == pytest.approx(cases.ANCHOR_LU_B, abs=0.01)


# space beside wide metal

@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("offset", [-0.01, 0.01])
@pytest.mark.parametrize("rule", list(cases.WIDE_CASES))
def test_wide_pair(run_rules, tmp_path, rule, offset, side, wide_first):
    space = cases.WIDE_CASES[rule][4]
    run = run_rules(cases.wide_pair_case(tmp_path / "pair.gds", rule, space + offset, side,
                                         wide_first))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == 1
    assert run.figures["wide_space_violations"] == (1 if offset < 0 else 0)
    assert f"{rule} pair.gds:case: space {space + offset:.3f} um" in run.stdout


def test_two_wide_lines_are_one_pair(run_rules, tmp_path):
    run = run_rules(cases.lines_case(tmp_path / "both.gds", "Metal1", [(0, 0.5), (0.71, 1.21)], 5))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == 1
    assert run.figures["wide_space_violations"] == 1


@pytest.mark.parametrize("halves", [[(0, 0.2), (0.2, 0.4)], [(0, 0.25), (0.15, 0.4)]])
def test_touching_shapes_merge_into_a_wide_line(run_rules, tmp_path, halves):
    run = run_rules(cases.lines_case(tmp_path / "merged.gds", "Metal1",
                                     halves + [(0.61, 0.81)], 5))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == 1
    assert run.figures["wide_space_violations"] == 1


@pytest.mark.parametrize("layer, width, gap", [("Metal1", 0.3, 0.2), ("Metal2", 0.39, 0.22),
                                               ("Metal5", 0.39, 0.22)])
def test_narrow_pair_is_not_checked(run_rules, tmp_path, layer, width, gap):
    lines = [(0, width), (width + gap, 2 * width + gap)]
    run = run_rules(cases.lines_case(tmp_path / "narrow.gds", layer, lines, 5))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == 0
    assert run.figures["wide_space_violations"] == 0


@pytest.mark.parametrize("length, checked", [(1.0, 0), (1.01, 1)])
def test_run_must_pass_the_rule(run_rules, tmp_path, length, checked):
    shapes = [cases.rectangle("Metal1", 0, 0, 0.5, length),
              cases.rectangle("Metal1", 0.71, -2, 0.91, 3)]
    run = run_rules(cases.write(tmp_path / "run.gds", shapes + cases.anchor()))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == checked
    assert run.figures["wide_space_violations"] == checked


@pytest.mark.parametrize("gap, checked", [(0.22, 1), (0.435, 1), (0.44, 0)])
def test_window_is_twice_the_space(run_rules, tmp_path, gap, checked):
    run = run_rules(cases.wide_pair_case(tmp_path / "window.gds", "M1.e", gap))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == checked
    assert run.figures["wide_space_violations"] == 0


def test_topmetal2_inside_inductor_is_not_wide(run_rules, tmp_path):
    cases.wide_pair_case(tmp_path / "plain.gds", "TM2.bR", 4.99)
    library = gdstk.read_gds(str(tmp_path / "plain.gds"))
    library.top_level()[0].add(cases.rectangle("IND", -1, -1, 7, 61))
    library.write_gds(str(tmp_path / "inductor.gds"))
    run = run_rules(tmp_path / "inductor.gds")
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == 0


def test_layers_do_not_pair(run_rules, tmp_path):
    shapes = [cases.rectangle("Metal1", 0, 0, 0.5, 5), cases.rectangle("Metal2", 0.6, 0, 0.8, 5)]
    run = run_rules(cases.write(tmp_path / "layers.gds", shapes + cases.anchor()))
    assert_measured(run)
    assert run.figures["wide_pairs_checked"] == 0


def _shape_pairs(edge_pairs, shapes):
    def owner(edge):
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        return next(index for index, shape in enumerate(shapes)
                    if shape.inside(middle) or any(side.contains(middle)
                                                    for side in shape.each_edge()))
    pairs = {tuple(sorted((owner(pair.first), owner(pair.second)))) for pair in edge_pairs.each()}
    return {pair for pair in pairs if pair[0] != pair[1]}


@pytest.mark.parametrize("seed", [1, 2])
def test_random_layouts_agree_with_klayout_separation(seed):
    # the kit's deck runs sep shielded, which drops two wide lines facing each other, so the
    # reference here runs it transparent
    generator = random.Random(seed)
    rule = layout_rules.WIDE_RULES[0]
    empty = ["activ", "psd", "nsd_block", "nwell", "pwell_block", "digisub", "ind",
             *layout_rules.METALS]
    for _ in range(50):
        metal = db.Region()
        for _ in range(12):
            width = generator.choice([160, 200, 300, 305, 400, 600, 1000])
            length = generator.choice([500, 1000, 1005, 2000, 5000])
            x, y = generator.randrange(0, 8000, 5), generator.randrange(0, 8000, 5)
            if generator.random() < 0.5:
                metal.insert(db.Box(x, y, x + width, y + length))
            else:
                metal.insert(db.Box(x, y, x + length, y + width))
        metal.merge()
        regions = {name: db.Region() for name in empty}
        regions["Metal1"] = metal
        pairs = [pair for pair in layout_rules.wide_pairs(layout_rules.Cell("random", 0.001, regions))
                 if pair.rule == rule]

        wide = metal.sized(-150).sized(150)
        shapes = list(metal.each())
        for distance, ours in ((220, sum(pair.violates for pair in pairs)), (440, len(pairs))):
            reference = metal.separation_check(wide, distance, False, db.Metrics.Projection, None,
                                               1001, None, False)
            assert len(_shape_pairs(reference, shapes)) == ours


# command line and inputs

def test_command_line(run_module, tmp_path):
    cases.wide_pair_case(tmp_path / "under.gds", "M3.e", 0.23)
    cases.midstrip_case(tmp_path / "midstrip.gds", 19.9)
    run = run_module("wattsense.layout_rules", tmp_path / "under.gds", tmp_path / "midstrip.gds")
    assert_measured(run)
    assert run.figures == pytest.approx({"lu_b_max_um": 19.9, "wide_space_violations": 1,
                                         "wide_pairs_checked": 1}, abs=0.01)


def test_command_line_failure(run_module, tmp_path):
    assert_failed(run_module("wattsense.layout_rules", tmp_path / "absent.gds"))


def test_bad_inputs_fail(run_rules, tmp_path):
    good = tmp_path / "good.gds"
    cases.reach_case(good, 10.0)
    (tmp_path / "garbage.gds").write_bytes(b"not a layout\n" * 20)
    (tmp_path / "empty.gds").write_bytes(b"")
    gdstk.Library().write_gds(str(tmp_path / "no_cells.gds"))

    assert_failed(run_rules(tmp_path / "absent.gds"))
    assert_failed(run_rules(good, tmp_path / "absent.gds"))
    for name in ("garbage.gds", "empty.gds", "no_cells.gds"):
        run = run_rules(tmp_path / name)
        assert_failed(run)
        assert name in run.stderr


def test_missing_layers_fail(run_rules, tmp_path):
    metal_only = cases.write(tmp_path / "metal.gds", [cases.rectangle("Metal1", 0, 0, 1, 5)])
    run = run_rules(metal_only)
    assert_failed(run)
    assert "Activ" in run.stderr

    activ_only = cases.write(tmp_path / "activ.gds", cases.nplus(0, 0, 1, 1) + cases.tie(2, 0, 3, 1))
    run = run_rules(activ_only)
    assert_failed(run)
    assert "Metal1" in run.stderr

    ties_only = cases.write(tmp_path / "ties.gds",
                            cases.tie(2, 0, 3, 1) + [cases.rectangle("Metal1", 0, 0, 1, 5)])
    run = run_rules(ties_only)
    assert_failed(run)
    assert "no N+ area" in run.stderr


def test_layers_and_rules_come_from_the_kit():
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    text = (tech / "sg13g2.lyp").read_text()
    kit_layers = {name: (int(layer), int(datatype)) for name, layer, datatype in
                  re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)}
    ours = {"Activ.drawing": layout_rules.ACTIV, "pSD.drawing": layout_rules.PSD,
            "nSD.block": layout_rules.NSD_BLOCK, "NWell.drawing": layout_rules.NWELL,
            "PWell.block": layout_rules.PWELL_BLOCK, "DigiSub.drawing": layout_rules.DIGISUB,
            "IND.drawing": layout_rules.IND}
    ours.update({f"{name}.drawing": pair for name, pair in layout_rules.METALS.items()})
    for name, pair in ours.items():
        assert kit_layers[name] == pair, name

    deck = json.loads((tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
    values = deck["drc_rules"]
    assert len(layout_rules.WIDE_RULES) == 11
    for rule in layout_rules.WIDE_RULES:
        key = rule.name.replace(".", "_")
        if rule.layer.startswith("Metal") and rule.layer != "Metal1":
            key = "Mn_" + key.split("_")[1]
        assert (rule.space, rule.width, rule.run) == (
            values[key], values[f"{key}_w"], values[f"{key}_cr"]), rule.name


# the run's netlist

@pytest.mark.parametrize("subcircuits, good", [(["case"], True), (["CASE"], True),
                                               (["case", "other"], False), ([], False)])
def test_netlist_cells_must_be_measured(run_rules, tmp_path, subcircuits, good):
    cases.reach_case(tmp_path / "reach.gds", 19.9)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in subcircuits))
    run = run_rules("--netlist", netlist, tmp_path / "reach.gds")
    if good:
        assert_measured(run)
    else:
        assert_failed(run)


def test_missing_netlist_fails(run_rules, tmp_path):
    cases.reach_case(tmp_path / "reach.gds", 19.9)
    assert_failed(run_rules("--netlist", tmp_path / "absent.spice", tmp_path / "reach.gds"))
