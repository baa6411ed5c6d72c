import pytest

from ulutaps.netlist import device_count, merge_parallel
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
