# ============================================================================
# test_coupling.py    known answers for the coupling measurement
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import coupling  # noqa: E402

LINES = [
    "Cw0 VDD xcsa_vbp 2.5e-13",
    "Cw1 VSS xcsa_vbp 1.2e-15",
    "Cw2 xcsa_vbp xcsa_fold 0.8f",
    "Cw3 xcsa_fold xcsa_vbp 1.1e-15",
    "Cw4 xcsa_vbpref VSS 9e-15",
]


def netlist(lines):
    return "* extracted\n.subckt pisfe_core IN VDD VSS\n" + "\n".join(lines) + "\n.ends pisfe_core\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_pairs_are_summed_and_the_excepted_net_skipped():
    other, capacitance = coupling.largest(netlist(LINES), "vbp", "VDD")
    assert other == "xcsa_fold"
    assert capacitance == pytest.approx(1.9e-15, rel=1e-9)


def test_without_exception_the_supply_wins():
    other, capacitance = coupling.largest(netlist(LINES), "xcsa_vbp")
    assert other == "VDD"
    assert capacitance == pytest.approx(2.5e-13, rel=1e-9)


@pytest.mark.parametrize("lines", [LINES, LINES[::-1]])
def test_worst_is_found_in_either_order(lines):
    unequal = lines + ["Cw9 xcsa_vbp IBCSA 1.95f"]
    assert coupling.largest(netlist(unequal), "vbp", "VDD") == ("IBCSA", pytest.approx(1.95e-15))


def test_main_prints_femtofarads(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(netlist(LINES))
    assert coupling.main(["coupling.py", str(path), "vbp", "VDD"]) == 0
    assert capsys.readouterr().out.strip() == "vbp = 1.900 fF to xcsa_fold"


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert coupling.main(["coupling.py", str(tmp_path / "none.spice"), "vbp"]) == 1


@pytest.mark.parametrize("lines", [
    ["Cw0 VDD xcsa_vbp lots"],
    ["Cw0 VDD xcsa_vbp"],
    [],
])
def test_garbled_netlist_fails(lines):
    with pytest.raises(coupling.CouplingError):
        coupling.largest(netlist(lines), "vbp")


def test_unknown_or_ambiguous_net_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.largest(netlist(LINES), "vcas")
    with pytest.raises(coupling.CouplingError):
        coupling.largest(netlist(LINES + ["Cw8 xmirror_vbp VSS 1f"]), "vbp")
