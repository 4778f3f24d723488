import os

import pytest

from measure import couplings
from measure.raw import WaveformError

CASE = os.path.join(os.path.dirname(__file__), "cases", "core_couplings.spice")


def test_known_couplings_are_summed_in_femtofarads():
    table = couplings.balance(CASE)
    assert table["I"]["ifp_lo_p"] == pytest.approx(0.600)
    assert table["I"]["ifn_lo_p"] == pytest.approx(0.150)
    assert table["I"]["ifp_lo_n"] == pytest.approx(0.050)
    assert table["I"]["ifn_lo_n"] == pytest.approx(0.120)
    assert table["Q"]["ifn_lo_n"] == pytest.approx(0.140)


def test_pin_load_counts_every_capacitor_on_the_pin():
    table = couplings.balance(CASE)
    assert table["I"]["lo_pin_p"] == pytest.approx(4.0)
    assert table["I"]["lo_pin_n"] == pytest.approx(3.5)
    assert table["Q"]["lo_pin_p"] == pytest.approx(3.6)
    assert table["Q"]["lo_pin_n"] == pytest.approx(3.7)


def test_worst_mismatch_is_the_same_in_either_mixer_order():
    table = couplings.balance(CASE)
    swapped = {"Q": table["I"], "I": table["Q"]}
    assert couplings.worst_mismatch(table) == pytest.approx(0.5)
    assert couplings.worst_mismatch(swapped) == pytest.approx(0.5)


def renamed_case(tmp_path, net):
    """The hand-written case with one net renamed, so the table misses it."""
    path = tmp_path / "core.spice"
    with open(CASE) as handle:
        path.write_text(handle.read().replace(net, net[:-1] + "x"))
    return str(path)


def test_missing_net_fails(tmp_path):
    with pytest.raises(WaveformError, match="xmixq_lo_n"):
        couplings.balance(renamed_case(tmp_path, "xmixq_lo_n"))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("Cw0 ifip xmixi_lo_p 4.0e-1x6\n")
    with pytest.raises(WaveformError, match="garbled"):
        couplings.balance(str(path))


def test_missing_file_and_empty_extraction_fail(tmp_path):
    with pytest.raises(WaveformError):
        couplings.balance(str(tmp_path / "none.spice"))
    path = tmp_path / "core.spice"
    path.write_text("* no capacitors\n.subckt rx_core a b\n.ends\n")
    with pytest.raises(WaveformError, match="no capacitors"):
        couplings.balance(str(path))


def test_net_totals_of_every_pair_in_femtofarads():
    table = couplings.net_totals(CASE)
    rows = {name: (p_net, n_net, p_value, n_value) for name, p_net, n_net, p_value, n_value in table["I"]}
    assert [row[0] for row in table["I"]] == ["lo pin", "lo_couple", "lo", "quad", "if"]
    assert rows["lo_couple"][:2] == ("xmixi_lo_couple_p", "xmixi_lo_couple_n")
    assert rows["lo_couple"][2:] == pytest.approx((11.5, 16.5))
    assert rows["lo"][2:] == pytest.approx((0.75, 0.17))
    assert rows["quad"][2:] == pytest.approx((5.0, 5.2))
    assert rows["if"][2:] == pytest.approx((0.65, 0.27))
    assert rows["lo pin"][2:] == pytest.approx((4.0, 3.5))


def test_absent_optional_pair_is_left_out():
    table = couplings.net_totals(CASE)
    assert [row[0] for row in table["Q"]] == ["lo pin", "lo_couple", "lo", "if"]


def test_worst_total_mismatch_is_a_magnitude_in_either_mixer_order():
    table = couplings.net_totals(CASE)
    swapped = {"Q": table["I"], "I": table["Q"]}
    assert couplings.worst_total_mismatch(table) == pytest.approx(5.0)
    assert couplings.worst_total_mismatch(swapped) == pytest.approx(5.0)


@pytest.mark.parametrize("net", ["xmixi_quad_n", "xmixq_lo_couple_n"])
def test_half_of_a_pair_fails(tmp_path, net):
    with pytest.raises(WaveformError, match=net):
        couplings.net_totals(renamed_case(tmp_path, net))
