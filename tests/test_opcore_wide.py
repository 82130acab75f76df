# =============================================================================
# test_opcore_wide.py    known answers for the wide operating-point bench
# =============================================================================

import pytest

import channel_deck
import opcore
import opcore_wide

DEVICES = [("xpre_xmin1", "@m.a"), ("xcmp_xmct1", "@m.b")]


def values(code=32, margin_a=0.120, margin_b=-0.015, trip=1.073):
    found = {f"trip_{code}": trip, f"m_c{code}_xpre_xmin1": margin_a, f"m_c{code}_xcmp_xmct1": margin_b}
    found |= {f"v_c{code}_{node.replace('.', '_')}": 0.5 for node in opcore.NODES}
    return found


def test_note_inside_a_value_is_removed():
    text = "v_c0_cn = 9.28730167Note: vin: dc value used for op instead of transient time=0 value.\n72e-01\nNote: alone\nx = 1\n"
    assert channel_deck.read_values(opcore_wide.without_notes(text)) == {"v_c0_cn": pytest.approx(0.92873016772), "x": 1.0}


def test_figures_known_answer():
    found = opcore_wide.figures(values(), DEVICES, 32)
    assert found["tripped_32"] == 1
    assert found["trip_32_mv"] == pytest.approx(73.0)
    assert found["margin_32_xpre_xmin1_mv"] == pytest.approx(120.0)
    assert found["margin_32_xcmp_xmct1_mv"] == pytest.approx(-15.0)
    assert found["level_32_xout_vr_v"] == pytest.approx(0.5)


def test_worst_margin_in_either_order():
    assert opcore_wide.figures(values(), DEVICES, 32)["worst_margin_32_mv"] == pytest.approx(-15.0)
    assert opcore_wide.figures(values(), DEVICES[::-1], 32)["worst_margin_32_mv"] == pytest.approx(-15.0)
    assert opcore_wide.figures(values(63, -0.030, 0.040), DEVICES, 63)["worst_margin_63_mv"] == pytest.approx(-30.0)


def test_code_without_trip_prints_no_margin():
    found = opcore_wide.figures({"trip_63": 0.0}, DEVICES, 63)
    assert found == {"tripped_63": 0, "ramp_top_63_mv": 150.0}


def test_run_without_trip_line_raises():
    with pytest.raises(RuntimeError):
        opcore_wide.figures({"m_c0_xpre_xmin1": 0.1}, DEVICES, 0)


def test_missing_probe_raises():
    broken = values()
    del broken["v_c32_cn"]
    with pytest.raises(RuntimeError):
        opcore_wide.figures(broken, DEVICES, 32)


def test_deck_holds_in_only_after_a_trip():
    lines = opcore_wide.deck(DEVICES, 1.8, 63).split("\n")
    assert "tran 2n 10.25u" in lines
    assert ".param span_mv=100" in lines
    start = lines.index("if trip_63 > 0")
    assert lines.index("let trip_63 = 0") < lines.index("meas tran trip_63 find v(in) when v(hit)=v(halfd) rise=1") < start
    assert lines[start + 1] == "alter vin dc = $&trip_63"
    last_end = len(lines) - 1 - lines[::-1].index("end")
    assert last_end > lines.index("print m_c63_xcmp_xmct1") > start
    assert "alter vt5 dc = 1.8" in lines and "alter vt0 dc = 1.8" in lines
