import pytest

from ulutaps.netlist import device_count, merge_drawn, merge_parallel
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
