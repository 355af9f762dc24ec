# ------------------------------------------------------------------------------------------
# test_capacitors.py: the capacitor table's netlist reading and footprint rules
# ------------------------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import capacitors  # noqa: E402


def test_every_capacitor_has_its_reason():
    rows = capacitors.capacitors()
    assert rows, "no capacitor found in the leaves"
    names = {r["name"].lower() for r in rows}
    assert names == set(capacitors.NEEDS_BY_NAME), \
        "a capacitor without its reason, or a reason without its capacitor"


def test_decap_is_gate_against_tied_drain_source_bulk():
    assert capacitors.is_decap(["vdd", "vbp", "vdd", "vdd"], "sg13_hv_pmos")
    assert capacitors.is_decap(["vss", "vbn", "vss", "vss"], "sg13_lv_nmos")
    assert not capacitors.is_decap(["out", "vbp", "vdd", "vdd"], "sg13_hv_pmos")
    assert not capacitors.is_decap(["vdd", "vdd", "vdd", "vdd"], "sg13_hv_pmos")


def test_footprint_rules():
    # one NMOS finger of 10u/1u: (10 + 1.2) x (1.9 + 0.9)
    assert abs(capacitors.mos_footprint("sg13_hv_nmos", 10, 1, 1) - 11.2 * 2.8) < 1e-9
    # a PMOS of two fingers of 5u/1u adds its well: (5 + 3) x (2 x 1.9 + 3)
    assert abs(capacitors.mos_footprint("sg13_hv_pmos", 10, 1, 2) - 8 * 6.8) < 1e-9


def test_core_rules_near_its_drawn_area():
    # the rules are calibrated on tia_core, drawn at 5,919 um2
    total = sum(p["devices"] + p["decaps"] + p["resistors"]
                for p in (capacitors.leaf_plan(leaf) for leaf in capacitors.CORE_LEAVES))
    assert 0.9 * 5919 < total < 1.2 * 5919
