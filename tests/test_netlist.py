import pytest

from ulutaps.netlist import device_count, merge_drawn, merge_instances, merge_parallel
from ulutaps.waveform import MeasurementError

SHIFTER = """.subckt shifter inp inn out outb vdd vss
Npair[1] x inp tail vss nmos_lvt l=20n nfin=1
Npair[0] x inp tail vss nmos_lvt l=20n nfin=1
Nother[1] y inn tail vss nmos_lvt l=20n nfin=1
Nother[0] y inn tail vss nmos_lvt l=20n nfin=1
Nload x y vdd vdd pmos_lvt l=20n nfin=2
Nwide x y vdd vdd pmos_lvt l=20n nfin=3
Ntail tail inp vss vss nmos_lvt l=20n nfin=4 m=2
Ntail2 tail inp vss vss nmos_lvt l=20n nfin=4 m=2
C1 x vss 1f
.ends
.subckt top a b
x1 a b o ob vdd 0 shifter
x2 a b o2 ob2 vdd 0 shifter
.ends
"""


def test_parallel_units_merge_into_one_device():
    text, removed = merge_parallel(SHIFTER)
    assert removed == 2
    assert "Npair[1] x inp tail vss nmos_lvt l=20n nfin=1 m=2" in text
    assert "Nother[1] y inn tail vss nmos_lvt l=20n nfin=1 m=2" in text
    assert "Npair[0]" not in text and "Nother[0]" not in text


def test_devices_that_differ_are_kept_apart():
    text, _ = merge_parallel(SHIFTER)
    assert "Nload " in text and "Nwide " in text
    assert "Ntail " in text and "Ntail2 " in text
    assert "C1 x vss 1f" in text


def test_merging_keeps_the_device_count():
    merged, _ = merge_parallel(SHIFTER)
    assert device_count(SHIFTER, "top") == device_count(merged, "top") == 2 * (6 + 4)


def test_continuation_lines_are_joined():
    text, removed = merge_parallel(".subckt s a\nN1 a a 0 0 nmos_lvt\n+ nfin=1\nN2 a a 0 0 nmos_lvt nfin=1\n.ends\n")
    assert removed == 1


def test_unfinished_subcircuit_fails():
    with pytest.raises(MeasurementError):
        merge_parallel(".subckt s a\nN1 a a 0 0 nmos_lvt nfin=1\n")


def test_counting_an_unknown_cell_fails():
    with pytest.raises(MeasurementError):
        device_count(SHIFTER, "nothing")


def test_a_second_definition_is_ignored_as_ngspice_does():
    text = SHIFTER + ".subckt shifter inp inn out outb vdd vss\nN1 out inp vss vss nmos_lvt nfin=1\n.ends\n"
    assert device_count(text, "top") == 20


# MERGED DRAWS

DRAWN = """.subckt pair a b
N1[0] a b 0 0 nmos_lvt l=2e-08 nfin=2 delvtrand=1.000000e-02
N1[1] a b 0 0 nmos_lvt l=2e-08
+ nfin=2 delvtrand=2.000000e-02
N1[2] a b 0 0 nmos_lvt l=2e-08 nfin=2 delvtrand=6.000000e-02
N2 b a 0 0 nmos_lvt l=2e-08 nfin=2 delvtrand=-5.000000e-03
.ends
"""


def test_drawn_units_in_parallel_take_the_mean_of_their_draws():
    text, removed = merge_drawn(DRAWN)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert removed == 2 and len(devices) == 2
    assert devices[0].startswith("N1[0] a b 0 0 nmos_lvt") and "m=3" in devices[0]
    assert float(devices[0].split("delvtrand=")[1]) == pytest.approx(0.03)
    assert "m=" not in devices[1] and float(devices[1].split("delvtrand=")[1]) == pytest.approx(-0.005)


def test_drawn_devices_on_other_nodes_stay_apart():
    text, removed = merge_drawn(DRAWN.replace("N1[2] a b 0 0", "N1[2] b a 0 0"))
    assert removed == 2
    assert float(text.splitlines()[1].split("delvtrand=")[1]) == pytest.approx(0.015)
    assert float(text.splitlines()[2].split("delvtrand=")[1]) == pytest.approx(0.0275)


def test_a_subcircuit_without_draws_is_kept_as_it_is():
    plain = DRAWN.replace(" delvtrand=1.000000e-02", "").replace(" delvtrand=2.000000e-02", "")
    plain = plain.replace(" delvtrand=6.000000e-02", "").replace(" delvtrand=-5.000000e-03", "")
    text, removed = merge_drawn(plain)
    assert removed == 0 and text.count("nmos_lvt") == 4


@pytest.mark.parametrize("garble", [("delvtrand=6.000000e-02", "delvtrand=six"), ("delvtrand=6.000000e-02", ""),
                                    ("delvtrand=6.000000e-02", "delvtrand=0.06 m=2"), (".ends", "")])
def test_a_device_without_one_readable_draw_fails(garble):
    with pytest.raises(MeasurementError):
        merge_drawn(DRAWN.replace(*garble))


# MERGED INSTANCES

def stage(name, first, second, extra=""):
    """A two-device cell whose transistors carry the given draws (None for none)."""
    drawn = [f" delvtrand={value:.6e}" if value is not None else "" for value in (first, second)]
    return (f".subckt {name} a b out\nN1 out a 0 0 nmos_lvt nfin=2 m=2{drawn[0]}\n"
            f"N2 out b 0 0 nmos_lvt nfin=1{drawn[1]}\nC1 out 0 {{4f*cap_scale}} m=1\n{extra}.ends {name}\n")


PARALLEL = (stage("cell", None, None) + ".subckt top a b out\n"
            "x1 a b out cell\nx2 a b out cell\nx3 a b out cell\nxload out b spare cell\n.ends top\n"
            "xtop in inb out top\n.end\n")


def devices_of(text, cell):
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


def test_instances_on_the_same_nets_merge_into_one_with_m_summed():
    text, removed = merge_instances(PARALLEL)
    assert removed == 2
    top = devices_of(text, "top")
    assert top[0] == "x1 a b out cell_merged0" and "x2 " not in text and "x3 " not in text
    merged = devices_of(text, "cell_merged0")
    assert merged[0].startswith("N1 out a 0 0 nmos_lvt nfin=2") and merged[0].endswith("m=6")
    assert merged[1].endswith("m=3") and merged[2] == "C1 out 0 {4f*cap_scale} m=3"
    assert device_count(text, "top") == device_count(PARALLEL, "top") == 12


def test_an_instance_on_other_nets_stays_apart():
    text, _ = merge_instances(PARALLEL)
    assert "xload out b spare cell" in text


def test_an_unloaded_output_of_its_own_still_merges_and_a_loaded_one_does_not():
    free = stage("cell", None, None) + "x1 a b q1 cell\nx2 a b q2 cell\n.end\n"
    text, removed = merge_instances(free)
    assert removed == 1 and "x1 a b q1 cell_merged0" in text
    loaded = free.replace(".end\n", "cq2 q2 0 1f\n.end\n")
    assert merge_instances(loaded)[1] == 0


@pytest.mark.parametrize("order", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_draws_of_merged_copies_take_the_mean_weighted_by_m(order):
    first, second = order
    text = (stage("cell_mismatch0", first, -2e-3) + stage("cell_mismatch1", second, 4e-3)
            + "x1 a b out cell_mismatch0\nx2 a b out cell_mismatch1\n.end\n")
    merged, removed = merge_instances(text)
    assert removed == 1
    lines = devices_of(merged, "cell_mismatch0_merged0")
    assert float(lines[0].split("delvtrand=")[1]) == pytest.approx(2e-3, abs=1e-9)
    assert float(lines[1].split("delvtrand=")[1]) == pytest.approx(1e-3, abs=1e-9)
    uneven = text.replace("N1 out a 0 0 nmos_lvt nfin=2 m=2 delvtrand=" + f"{second:.6e}",
                          "N1 out a 0 0 nmos_lvt nfin=2 m=6 delvtrand=" + f"{second:.6e}")
    lines = devices_of(merge_instances(uneven)[0], "cell_mismatch0_merged0")
    assert float(lines[0].split("delvtrand=")[1]) == pytest.approx((2 * first + 6 * second) / 8, abs=1e-9)


def test_cells_with_instances_inside_or_other_cells_are_left_alone():
    nested = (stage("cell", None, None, "xinner a b out other\n") + stage("other", None, None)
              + "x1 a b out cell\nx2 a b out cell\nx3 a b out other\n.end\n")
    text, removed = merge_instances(nested)
    assert removed == 0 and text.count("\nx") == 4


def test_the_control_section_is_left_alone():
    text, removed = merge_instances(PARALLEL.replace(".end\n", ".control\nx1 a b out cell\nx2 a b out cell\n"
                                                                  ".endc\n.end\n"))
    assert removed == 2 and text.count("x2 a b out cell") == 1


@pytest.mark.parametrize("garble", [("N2 out b 0 0 nmos_lvt nfin=1 delvtrand=4.000000e-03", "N2 out b 0 0 nmos_lvt nfin=3"),
                                    ("delvtrand=4.000000e-03", "delvtrand=four"),
                                    ("N2 out b 0 0 nmos_lvt nfin=1 delvtrand=4.000000e-03", "")])
def test_copies_that_do_not_line_up_fail(garble):
    text = (stage("cell_mismatch0", 1e-3, -2e-3) + stage("cell_mismatch1", 3e-3, 4e-3)
            + "x1 a b out cell_mismatch0\nx2 a b out cell_mismatch1\n.end\n").replace(*garble)
    with pytest.raises(MeasurementError):
        merge_instances(text)
