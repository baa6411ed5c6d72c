import re

import numpy as np
import pytest

from ulutaps.mismatch import SIGMA_V, draw_value, mismatched, sample_sigma
from ulutaps.waveform import MeasurementError

UNIT = """.subckt unit d g s
Nunit d g s s nmos_slvt l=20n nfin=1
.ends unit
.subckt pair d g s
xa d g s unit
xb d g s unit
cload d s 1f
.ends pair
"""
TWO_PAIRS = UNIT + "x1 d g 0 pair\nx2 d g 0 pair\n"


def values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# DRAWS

def test_every_instance_of_a_nested_subcircuit_gets_its_own_draw():
    found = mismatched(TWO_PAIRS, 1)
    assert sorted(found.draws) == ["x1.xa.nunit", "x1.xb.nunit", "x2.xa.nunit", "x2.xb.nunit"]
    assert len(set(found.draws.values())) == 4
    assert sorted(values(found.text)) == sorted(found.draws.values())


def test_a_block_under_top_draws_as_it_does_at_the_top_level():
    whole = UNIT + ".subckt chip d g s\nx1 d g s pair\nx2 d g s pair\n.ends chip\nxdut d g 0 chip\n"
    alone = mismatched(TWO_PAIRS, 2).draws
    assert mismatched(whole, 2, top="xdut").draws == alone
    nested = mismatched(whole, 2).draws
    assert sorted(nested) == sorted(f"xdut.{path}" for path in alone)
    assert all(nested[f"xdut.{path}"] != value for path, value in alone.items())


def test_a_name_drawn_twice_under_top_fails():
    clash = UNIT + ".subckt chip d g s\nx1 d g s pair\n.ends chip\nxdut d g 0 chip\nx1 d g 0 pair\n"
    assert len(mismatched(clash, 2).draws) == 4
    with pytest.raises(MeasurementError):
        mismatched(clash, 2, top="xdut")


def test_one_seed_repeats_and_two_seeds_differ():
    first, again, other = mismatched(TWO_PAIRS, 5), mismatched(TWO_PAIRS, 5), mismatched(TWO_PAIRS, 6)
    assert first.text == again.text
    assert first.draws == again.draws
    assert all(first.draws[path] != other.draws[path] for path in first.draws)


def test_a_draw_depends_on_its_path_only():
    alone = mismatched(UNIT + "x1 d g 0 pair\n", 2)
    more = mismatched(UNIT + "x0 d g 0 unit\nx1 d g 0 pair\n", 2)
    assert alone.draws["x1.xb.nunit"] == more.draws["x1.xb.nunit"] == pytest.approx(draw_value(2, "x1.xb.nunit"), rel=1e-6)


def test_many_draws_have_the_stated_sigma_and_no_offset():
    units = "\n".join(f"Nunit{k} d g s s nmos_slvt l=20n nfin={1 + k % 3}" for k in range(40))
    text = f".subckt bank d g s\n{units}\n.ends\n" + "".join(f"x{k} d g 0 bank\n" for k in range(50))
    draws = mismatched(text, 11).draws
    assert len(draws) == 2000
    assert sample_sigma(draws) == pytest.approx(SIGMA_V, rel=0.04)
    assert abs(np.mean(list(draws.values()))) < 3 * SIGMA_V / np.sqrt(2000)


# NETLIST FORMS

def test_kit_lines_lose_their_inline_comment_and_keep_continuations():
    kit = (".subckt INVx1 VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt l=2e-08\n+ nfin=3 $x=0.071 $y=0.027\n"
           "x_PM vss Y PM_Y\n.ends\n.subckt PM_Y vss 1\nc1 1 vss 1f\n.ends\nxinv 0 vdd a y INVx1\n")
    text = mismatched(kit, 1).text
    device = [line for line in text.splitlines() if line.startswith("NM0")][-1]
    assert "nfin=3" in device and "$" not in device and device.split()[-1].startswith("delvtrand=")
    assert "x_PM vss Y PM_Y" in text  # a cell with no transistor keeps its name


def test_a_top_level_transistor_gets_a_draw_and_copies_come_before_end():
    text = "* title\nNtop d g 0 0 nmos_slvt l=20n nfin=2\n" + UNIT + "x1 d g 0 unit\n.control\nrun\n.endc\n.end\n"
    found = mismatched(text, 20)
    assert set(found.draws) == {"ntop", "x1.nunit"}
    lines = found.text.splitlines()
    assert lines[0] == "* title"
    assert lines.index(".end") > max(index for index, line in enumerate(lines) if line.startswith(".ends"))


def test_the_copy_is_what_the_instance_names():
    text = mismatched(UNIT + "x1 d g 0 unit\n", 4).text
    instance = next(line for line in text.splitlines() if line.startswith("x1 "))
    name = instance.split()[-1]
    assert name != "unit" and f".subckt {name} d g s" in text


# FAILURES

@pytest.mark.parametrize("text", [
    "",
    "* no devices\nr1 a 0 1k\n",
    UNIT,  # defined, never instantiated
    ".subckt unit d g s\nNunit d g s s nmos_slvt\nx1 d g 0 unit\n",  # no .ends
    "x1 d g 0 missing\n",
    ".ends\n",
    "Nshort d g 0 nmos_slvt\n",
    ".subckt loop a\nx1 a loop\nNunit a a a a nmos_slvt\n.ends\nx0 a loop\n",
])
def test_a_garbled_or_empty_netlist_fails(text):
    with pytest.raises(MeasurementError):
        mismatched(text, 1)


def test_a_merged_array_fails():
    with pytest.raises(MeasurementError, match="own instance"):
        mismatched(".subckt unit d g s\nNunit d g s s nmos_slvt nfin=1 m=16\n.ends\nx1 d g 0 unit\n", 1)


def test_a_device_with_its_own_draw_fails():
    with pytest.raises(MeasurementError, match="already"):
        mismatched("Nunit d g s s nmos_slvt nfin=1 delvtrand=0.01\n", 1)


def test_an_include_fails():
    with pytest.raises(MeasurementError, match="include"):
        mismatched('.include "cells.spice"\n' + UNIT + "x1 d g 0 unit\n", 1)


@pytest.mark.parametrize("seed", [0, 21, 1.0, "3"])
def test_a_seed_outside_1_to_20_fails(seed):
    with pytest.raises(MeasurementError):
        mismatched(TWO_PAIRS, seed)


def test_sample_sigma_needs_two_draws():
    assert sample_sigma([0.01, -0.01]) == pytest.approx(0.01 * np.sqrt(2))
    with pytest.raises(MeasurementError):
        sample_sigma([0.01])
