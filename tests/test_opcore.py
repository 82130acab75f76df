# =============================================================================
# test_opcore.py    known answers for the operating-point bench
# =============================================================================

import pytest

import opcore

DEVICES = [("xpre_xmin1", "@m.a"), ("xcmp_xmct1", "@m.b")]
PRINTED = "trip_32 = 1.073000e+00\nm_c32_xpre_xmin1 = 1.200000e-01\n\nv_c32_cn = 9.287302e-01\n"


def values(code=32, margin_a=0.120, margin_b=-0.015, trip=1.073):
    found = {f"trip_{code}": trip, f"m_c{code}_xpre_xmin1": margin_a, f"m_c{code}_xcmp_xmct1": margin_b}
    found |= {f"v_c{code}_{node.replace('.', '_')}": 0.5 for node in opcore.NODES}
    return found


# -----------------------------------------------------------------------------
# Printed values
# -----------------------------------------------------------------------------

def test_printed_values_known_answer():
    assert opcore.read_printed(PRINTED, "x") == {"trip_32": pytest.approx(1.073), "m_c32_xpre_xmin1": pytest.approx(0.12),
                                                 "v_c32_cn": pytest.approx(0.9287302)}


def test_value_split_by_a_note_fails():
    garbled = PRINTED.replace("9.287302e-01", "9.28730Note: vin: dc value used for op instead of transient time=0 value.\n2e-01")
    with pytest.raises(RuntimeError, match="line 4"):
        opcore.read_printed(garbled, "x")


def test_line_without_a_number_fails():
    with pytest.raises(RuntimeError):
        opcore.read_printed(PRINTED + "m_c32_xcmp_xmct1 = nan\n", "x")
    with pytest.raises(RuntimeError):
        opcore.read_printed("m_c32_xcmp_xmct1\n", "x")


def test_name_given_twice_fails():
    with pytest.raises(RuntimeError):
        opcore.read_printed(PRINTED + "trip_32 = 1.08\n", "x")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_known_answer():
    found = opcore.figures(values(), DEVICES, 32)
    assert found["tripped_32"] == 1
    assert found["trip_32_mv"] == pytest.approx(73.0)
    assert found["margin_32_xpre_xmin1_mv"] == pytest.approx(120.0)
    assert found["margin_32_xcmp_xmct1_mv"] == pytest.approx(-15.0)
    assert found["level_32_xout_vr_v"] == pytest.approx(0.5)


def test_worst_margin_in_either_order():
    assert opcore.figures(values(), DEVICES, 32)["worst_margin_32_mv"] == pytest.approx(-15.0)
    assert opcore.figures(values(), DEVICES[::-1], 32)["worst_margin_32_mv"] == pytest.approx(-15.0)
    assert opcore.figures(values(63, -0.030, 0.040), DEVICES, 63)["worst_margin_63_mv"] == pytest.approx(-30.0)


def test_code_without_trip_prints_no_margin():
    found = opcore.figures({"trip_63": 0.0}, DEVICES, 63)
    assert found == {"tripped_63": 0, "ramp_top_63_mv": 150.0}


def test_run_without_trip_line_raises():
    with pytest.raises(RuntimeError):
        opcore.figures({"m_c0_xpre_xmin1": 0.1}, DEVICES, 0)


def test_missing_probe_raises():
    broken = values()
    del broken["v_c32_cn"]
    with pytest.raises(RuntimeError):
        opcore.figures(broken, DEVICES, 32)


def test_figure_lines():
    assert opcore.figure_line("tripped_0", 1) == "tripped_0 = 1"
    assert opcore.figure_line("trip_0_mv", 7.0364) == "trip_0_mv = 7.036"
    assert opcore.figure_line("level_0_cp_v", 1.23456) == "level_0_cp_v = 1.2346"
    assert opcore.figure_line("margin_0_xpre_xmin1_mv", -15.04) == "margin_0_xpre_xmin1_mv = -15.0"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_holds_in_only_after_a_trip():
    lines = opcore.deck(DEVICES, 1.8, 63, "opcore_63.values").split("\n")
    assert "tran 2n 10.25u" in lines
    assert ".param span_mv=100" in lines
    start = lines.index("if trip_63 > 0")
    assert lines.index("let trip_63 = 0") < lines.index("meas tran trip_63 find v(in) when v(hit)=v(halfd) rise=1") < start
    assert lines.index("print trip_63 > opcore_63.values") < start
    assert lines[start + 1] == "alter vin dc = $&trip_63"
    last_end = len(lines) - 1 - lines[::-1].index("end")
    assert last_end > lines.index("print m_c63_xcmp_xmct1 >> opcore_63.values") > start
    assert "print v_c63_cn >> opcore_63.values" in lines
    assert "alter vt5 dc = 1.8" in lines and "alter vt0 dc = 1.8" in lines
