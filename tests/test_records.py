# =============================================================================
# test_records.py    known answers for the records document
# =============================================================================

from pathlib import Path

import pytest

import opcore
import records

OUTPUT = """mux tt: glitch_mv=0.40182, inp_mid=2.0658e-08..7.2066e-07, failures=0
trimtemp tt mismatch: code=29..31(sigma 1.41), false_hits_room=0
power ff_hot vdd=1.62 vddd=1.98: vdda_current_ua=393.77, vddd_current_ua=6.1562
opcore tt: the command of bench opcore exited with 1: RuntimeError: ngspice failed
row mux_glitch, met on the schematic: 0.401823 mV (at most 2) at tt; 2 values from 0.16823 to 0.40182
Not a sign-off. Schematic of strobe_mux; runs in /tmp/spec
"""


def run(text=OUTPUT, rows=None):
    return records.Run("example", "signoff sim x", 0, 60, text, rows or {})


COMMIT = "0123456789abcdef0123456789abcdef01234567"
SCHEMATIC = "Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, strobe_mux, strobe_bias, strobe_dac, strobe_core; runs in build/x/spec\n"


def write_run(folder, name, text=OUTPUT, status="0\n", seconds="61\n", values=None, commit=COMMIT, changes=""):
    (folder / f"{name}.cmd").write_text(f"signoff sim signoff/strobe.toml {name} --out build/records/{name}\n")
    (folder / f"{name}.out").write_text(text)
    (folder / f"{name}.status").write_text(status)
    (folder / f"{name}.seconds").write_text(seconds)
    (folder / f"{name}.commit").write_text(commit + "\n")
    (folder / f"{name}.changes").write_text(changes)
    if values is not None:
        (folder / name / "spec").mkdir(parents=True)
        (folder / name / "spec" / "values.csv").write_text(values)


# -----------------------------------------------------------------------------
# Reading runs
# -----------------------------------------------------------------------------

def test_figures_by_bench_and_place():
    found = run()
    assert found.figure("mux", "tt", "glitch_mv") == pytest.approx(0.40182)
    assert found.figure("power", "ff_hot vdd=1.62 vddd=1.98", "vddd_current_ua") == pytest.approx(6.1562)
    assert found.place("power", "ff_hot") == "ff_hot vdd=1.62 vddd=1.98"
    assert found.place("power", "ss_cold") is None


def test_spread_with_sigma_and_lone_value():
    found = run()
    assert found.spread("trimtemp", "tt mismatch", "code") == records.Spread(29.0, 31.0, 1.41)
    assert found.spread("trimtemp", "tt mismatch", "false_hits_room") == records.Spread(0.0, 0.0, 0.0)


def test_range_is_no_single_figure():
    with pytest.raises(records.RecordError):
        run().figure("mux", "tt", "inp_mid")


def test_missing_figure_is_none():
    assert run().figure("mux", "tt", "select_ns") is None
    assert run().figure("dac", "tt", "failures") is None


def test_missed_rows():
    found = run(OUTPUT + "row power, missed on the schematic: 869.3 uW (at most 600) at ff_hot\n"
                "row sleep_current, met on the schematic: 0.083 uA (at most 2) at ff_hot temp=85\n")
    assert found.missed == ["power"]
    assert run().missed == []


def test_failure_and_refusal_lines():
    found = run(OUTPUT + "SIGNOFF ERROR: the deck of bench channel never uses {threshold_mv}\n")
    assert found.failures == {("opcore", "tt"): "the command of bench opcore exited with 1: RuntimeError: ngspice failed"}
    assert found.notes == ["SIGNOFF ERROR: the deck of bench channel never uses {threshold_mv}"]
    assert ("row", "mux_glitch, met on the schematic") not in found.figures


def test_long_list_read_from_the_log(tmp_path):
    place = tmp_path / "spec" / "startup" / "ff_hot_temp_85"
    place.mkdir(parents=True)
    (place / "run.log").write_text("nb_ua = 7.3\nready_us = 0.7047\npeak = 0.1\npeak = 0.4\n")
    (place / "post.log").write_text("")
    found = records.Run("x", "c", 0, 1, "startup ff_hot temp=85: nb_ua=7.3362, t_en=5e-06 and 3 more\n", {}, tmp_path)
    assert found.figure("startup", "ff_hot temp=85", "ready_us") == pytest.approx(0.7047)
    assert found.figure("startup", "ff_hot temp=85", "nb_ua") == pytest.approx(7.3362)
    assert found.spread("startup", "ff_hot temp=85", "peak") == records.Spread(0.1, 0.4, None)


def test_long_list_without_log_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.Run("x", "c", 0, 1, "startup ss_cold: nb_ua=7.3 and 3 more\n", {}, tmp_path)
    with pytest.raises(records.RecordError):
        records.Run("x", "c", 0, 1, "startup ss_cold: nb_ua=7.3 and 3 more\n", {})


def test_read_run_with_values(tmp_path):
    write_run(tmp_path, "trimtemp", values="row,where,value,unit,netlist\ntrim_error_cold,tt sample 2,3.019,mV,schematic\n")
    found = records.read_run(tmp_path, "trimtemp")
    assert found.status == 0 and found.seconds == 61
    assert found.row_values("trim_error_cold") == {"tt sample 2": pytest.approx(3.019)}


def test_read_run_missing_output_fails(tmp_path):
    write_run(tmp_path, "mux")
    (tmp_path / "mux.out").unlink()
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "mux")


def test_read_run_commit_and_changes(tmp_path):
    write_run(tmp_path, "mux", changes=" M spice/strobe_output.spice\n?? benches/new.sp\n")
    found = records.read_run(tmp_path, "mux")
    assert found.commit == COMMIT
    assert found.changes == ["spice/strobe_output.spice", "benches/new.sp"]
    assert found.netlist == "Schematic of strobe_mux"


def test_read_run_without_commit_fails(tmp_path):
    write_run(tmp_path, "mux")
    (tmp_path / "mux.commit").unlink()
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "mux")
    write_run(tmp_path, "mux", commit="fatal: not a git repository")
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "mux")


def test_read_run_without_changes_list_fails(tmp_path):
    write_run(tmp_path, "mux")
    (tmp_path / "mux.changes").unlink()
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "mux")


def test_read_run_garbled_status_fails(tmp_path):
    write_run(tmp_path, "mux", status="killed\n")
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "mux")


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path, "trimtemp", values="row,where,value\ntrim_error_cold,tt sample 2,nothing\n")
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "trimtemp")


def test_values_with_wrong_columns_fail(tmp_path):
    write_run(tmp_path, "trimtemp", values="name,value\ntrim_error_cold,3.0\n")
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path, "trimtemp")


# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------

def test_bounds_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "delay"\nfigure = "delay.delay_ns"\nmax = 8\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "release"\nfigure = "a.b"\nmin = 1\n')
    assert records.load_bounds("own.toml", tmp_path) == {"delay": (None, 8), "release": (1, None)}


def test_project_bounds():
    bounds = records.load_bounds(records.CONFIG)
    assert bounds["delay"] == (None, 8)
    assert bounds["trim_error_cold"] == (None, 3)
    assert bounds["function"] == (0, 0)


def test_judge():
    assert records.judge(8.2, (None, 8)) == "missed"
    assert records.judge(7.9, (None, 8)) == "met"
    assert records.judge(0.9, (1, None)) == "missed"
    assert records.judge(-1, (0, 0)) == "missed"
    assert records.judge(0, (0, 0)) == "met"
    assert records.judge(None, (None, 8)) == "missing"


def test_worst_in_both_orders():
    forward = {"tt sample 1": 2.1, "tt sample 2": 3.2}
    backward = {"tt sample 2": 3.2, "tt sample 1": 2.1}
    for values in (forward, backward):
        assert records.worst(values, (None, 3)) == ("tt sample 2", 3.2)
        assert records.worst(values, (1, None)) == ("tt sample 1", 2.1)
        assert records.worst(values, (None, None)) == ("tt sample 2", 3.2)


def test_worst_between_two_bounds_is_nearest_an_end():
    assert records.worst({"a": 30.0, "b": 58.0, "c": 5.0}, (1, 62)) == ("b", 58.0)
    assert records.worst({"a": 30.0, "b": 58.0, "c": 2.0}, (1, 62)) == ("c", 2.0)
    assert records.worst({}, (1, 62)) is None


def test_bound_text():
    assert records.bound_text((None, 8), "ns") == "at most 8 ns"
    assert records.bound_text((1, None)) == "at least 1"
    assert records.bound_text((0, 0)) == "0"
    assert records.bound_text((1, 62)) == "1 to 62"


# -----------------------------------------------------------------------------
# Core devices
# -----------------------------------------------------------------------------

def test_classify():
    assert records.classify("xpre_xmin3") == "Preamp pair"
    assert records.classify("xpre_xmrf4") == "Preamp pair"
    assert records.classify("xpre_xmpd") == "Return mirror XMP*"
    assert records.classify("xpre_xmfp") == "Preamp followers"
    assert records.classify("xcmp_xmct6") == "Comparator tail"
    assert records.classify("xcmp_xkp") == "Comparator clamps"
    assert records.classify("xcmp_xmxpb") == "Comparator cross-coupled loads"
    assert records.classify("xcmp_xmlna") == "Comparator diode loads"
    assert records.classify("xout_xmrs2") == "Output follower, replica, sinks"
    assert records.classify("xpre_xhsn") == "Hysteresis switches"
    assert records.classify("xout_xmdp") == "Output gate, level shifter and driver"
    assert records.classify("xout_xmkpa") == "Output gate, level shifter and driver"
    assert records.classify("xout_xmls2") == "Output restorer"
    assert records.classify("xout_xmas") == "Output sleep hold"
    assert records.classify("xout_xnew") == records.UNCLASSIFIED


def test_every_core_device_is_classified():
    devices = [name for name, _ in opcore.core_transistors(records.ROOT)]
    assert len(devices) > 50
    assert [name for name in devices if records.classify(name) == records.UNCLASSIFIED] == []


def test_margins_read_one_code():
    figures = {"margin_0_xpre_xmin1_mv": 120.0, "margin_32_xpre_xmin1_mv": 80.0, "level_0_op_v": 0.9, "trip_0_mv": 10.2}
    assert records.margins(figures, 0) == {"xpre_xmin1": 120.0}


def test_margins_refuse_a_range():
    with pytest.raises(records.RecordError):
        records.margins({"margin_0_xpre_xmin1_mv": records.Spread(1.0, 2.0, None)}, 0)


def test_smallest_by_group_in_both_orders():
    forward = {"xcmp_xmct1": 40.0, "xcmp_xmct2": -12.0, "xpre_xmin1": 300.0}
    backward = dict(reversed(list(forward.items())))
    for values in (forward, backward):
        assert records.smallest_by_group(values) == {"Comparator tail": ("xcmp_xmct2", -12.0), "Preamp pair": ("xpre_xmin1", 300.0)}


def test_latch_state_in_both_orders():
    found = run("opcore tt: level_0_cp_v=1.47, level_0_cn_v=1.20, level_32_cp_v=1.20, level_32_cn_v=1.47, level_63_cp_v=1.4\n")
    assert records.latch_state(found, "opcore", "tt", 0) == "the hit state (CP above CN)"
    assert records.latch_state(found, "opcore", "tt", 32) == "the idle state (CN above CP)"
    assert records.latch_state(found, "opcore", "tt", 63) == "a latch state that was not printed"


def test_series():
    assert records.series(["0"]) == "0"
    assert records.series(["0", "32"]) == "0 and 32"
    assert records.series(["0", "32", "63"]) == "0, 32 and 63"


def test_margin_cell_marks_triode():
    assert records.margin_cell(("xcmp_xmct2", -12.04)) == "**-12.0** (XMCT2)"
    assert records.margin_cell(("xcmp_xmct2", 12.04)) == "12.0 (XMCT2)"
    assert records.margin_cell(None) == "missing"


# -----------------------------------------------------------------------------
# Temperature check
# -----------------------------------------------------------------------------

CHECK = """tempcheck tt temp=-20.0: supply_corner_ua=300.93, supply_cold_ua=300.93, supply_hot_ua=361.23
tempcheck tt temp=27.0: supply_corner_ua=328.13, supply_cold_ua=300.93, supply_hot_ua=361.23
tempcheck tt temp=85.0: supply_corner_ua=361.23, supply_cold_ua=300.93, supply_hot_ua=361.23
"""


def test_option_follows():
    assert records.option_follows(run(CHECK))


def test_option_that_does_not_follow():
    assert not records.option_follows(run(CHECK.replace("supply_corner_ua=361.23", "supply_corner_ua=328.13")))
    assert not records.option_follows(run(CHECK.replace("supply_corner_ua=300.93", "supply_corner_ua=328.13")))


def test_temperature_check_missing_figure_fails():
    with pytest.raises(records.RecordError):
        records.option_follows(run(CHECK.replace("temp=-20.0: supply_corner_ua=300.93, supply_cold_ua=300.93,", "temp=-20.0: supply_corner_ua=300.93,")))
    with pytest.raises(records.RecordError):
        records.option_follows(run(CHECK.split("tempcheck tt temp=85.0")[0]))


# -----------------------------------------------------------------------------
# Whole document
# -----------------------------------------------------------------------------

def opcore_line(where, tripped=(0, 32)):
    pairs = []
    for code in records.CODES:
        if code not in tripped:
            pairs += [f"tripped_{code}=0", f"ramp_top_{code}_mv=150"]
            continue
        pairs += [f"tripped_{code}=1", f"trip_{code}_mv={10 + code}", f"worst_margin_{code}_mv=-700.0",
                  f"margin_{code}_xpre_xmin1_mv=120.0", f"margin_{code}_xcmp_xmct1_mv=-12.0", f"margin_{code}_xout_xmdp_mv=-700.0"]
        pairs += [f"level_{code}_{node}_v=0.9" for node in records.LEVELS]
    return f"opcore {where}: " + ", ".join(pairs)


def trim_values(samples=30, cold_error=3.2):
    lines = ["row,where,value,unit,netlist"]
    for sample in range(1, samples + 1):
        where = f"tt sample {sample}"
        lines.append(f"trim_code_temp,{where},{30 + sample % 3},,schematic")
        for label in records.TEMPERATURES:
            error = cold_error if label == "cold" and sample == 7 else 1.5
            lines += [f"trim_error_{label},{where},{error},mV,schematic", f"release_{label},{where},1.6,mV,schematic",
                      f"false_hits_{label},{where},0.0,,schematic"]
        lines.append(f"trim_drift,{where},0.8,mV,schematic")
    return "\n".join(lines) + "\n"


def write_all(folder, samples=30):
    trips = ", ".join(f"trip_{setting}_{label}_mv={setting - 0.5}..{setting + 0.5}(sigma 0.3)"
                      for setting in records.SETTINGS for label in records.TEMPERATURES)
    supplies = "\n".join(f"{bench} {corner}{extra} vdd={vdd} vddd={vddd}: {body}"
                         for corner, vdd, vddd in (("ss_cold", 1.62, 1.98), ("ff_hot", 1.62, 1.98))
                         for bench, extra, body in (("channel", "", "errors=0"),
                                                    ("power", "", "vdda_current_ua=390.0, vddd_current_ua=6.2"),
                                                    ("sleep", " temp=85", "current_ua=9.06, vdda_sleep_ua=2.9, vddd_sleep_ua=6.16")))
    blocks = "\n".join(f"mux {corner}: glitch_mv=0.4, ron_in_max=400, failures=0\n"
                       f"startup {corner}: startup_us=0.4, ready_us=0.8, meas_failures=0\n"
                       f"dac {corner}: min_step_mv=1.1, down_mv=36, up_mv=38, settle_ns=300, failures=0"
                       for corner in ("ss_cold", "ff_hot_low"))
    delay = "\n".join(f"delay {corner} threshold_mv=20: delay_ns={value}, trip_error_mv=0.4"
                      for corner, value in (("ss_cold", 9.1), ("ff_hot_low", 6.0)))
    outputs = {
        "opcore": opcore_line("tt") + "\n" + opcore_line("ss_cold", (0,)) + "\n"
                  "opcore ff_hot: the command of bench opcore exited with 1: RuntimeError: ngspice failed\n",
        "supplies_equal": supplies.replace(" vdd=1.62 vddd=1.98", "").replace("current_ua=9.06", "current_ua=1.2") + "\n",
        "supplies_vdda_low": supplies + "\n",
        "supplies_vdda_high": supplies.replace("vdd=1.62 vddd=1.98", "vdd=1.98 vddd=1.62") + "\n",
        "tempcheck": CHECK,
        "trimtemp": f"trimtemp tt mismatch: code=29..31(sigma 1.41), {trips}\n",
        "channel_2p8": "SIGNOFF ERROR: the deck of bench channel never uses {threshold_mv}, which this row or its corners set\n",
        "pulses_2p8": "pulses ss_hot threshold_mv=2.8: errors=3, events=7, hit_pulses=4, missing=3, extra=0, stuck=0\n",
        "hysteresis_2p8": "hysteresis ff_hot threshold_mv=2.8: hysteresis_mv=3.693, trip_error_mv=3.392, release_mv=2.499\n",
        "crossing_blocks": blocks + "\n",
        "crossing_delay": delay + "\n",
        "crossing_wake": "wake ss_cold: ready_worst_us=0.9, settle_worst_us=0.95, wake_us=0.95\n"
                         "wake ff_hot_low: ready_worst_us=1.2, settle_worst_us=1.1, wake_us=1.2\n",
    }
    for name, text in outputs.items():
        write_run(folder, name, text + SCHEMATIC, "1\n" if name in ("opcore", "channel_2p8") else "0\n",
                  values=trim_values(samples) if name == "trimtemp" else None)


def test_document_known_answers(tmp_path):
    write_all(tmp_path)
    text = records.document(tmp_path)
    assert text.startswith(".. Generated by benches/records.py")
    assert "``signoff sim signoff/strobe.toml opcore --out build/records/opcore``" in text
    assert "**-12.0** (XMCT1)" in text
    assert "**no trip up to 150 mV**" in text
    assert "**9.06**" in text and "     - 1.2\n" in text and "ss_cold VDDA 1.62 V, VDDD 1.62 V" in text
    assert "3.2 (tt sample 7)" in text
    assert "**9.10**" in text and "6.00" in text
    assert "never uses {threshold_mv}" in text
    assert "models follow the option" in text
    assert "3.39" in text and "2.50" in text
    assert "**1.200**" in text and "0.950" in text
    failures = text.split("6. Failures")[1]
    assert "Comparator tail: XMCT1 in triode by 12.0 mV" in failures
    assert "XMIN1" not in failures and "XMDP" not in failures
    assert "no trip up to 150 mV" in failures
    assert "ff_hot\n     - opcore.py gave no figures" in failures
    assert "ff_hot\n     - **failed**" in text
    assert "sleep current at 85 C 9.06 uA, at most 2 uA" in failures and "sleep current at 85 C 1.2" not in failures
    assert "1 of 30 samples miss at most 3, worst 3.2 at tt sample 7" in failures
    assert "3 missing, 0 extra, 0 stuck of 7 crossings" in failures
    assert "Core delay at 20 mV, ns 9.10, at most 8" in failures and "6.00" not in failures


def test_document_names_design_and_netlist(tmp_path):
    write_all(tmp_path)
    text = records.document(tmp_path, "python3 benches/records.py build/trial build/trial/records.rst")
    assert "   python3 benches/records.py build/trial build/trial/records.rst" in text
    assert f"design at commit {COMMIT}" in " ".join(text.split())
    assert text.count("     - schematic") == len(records.RUNS)
    assert "Runs" not in text.split("6. Failures")[1]


def test_document_flags_other_commits_changes_and_netlists(tmp_path):
    write_all(tmp_path)
    write_run(tmp_path, "tempcheck", CHECK + SCHEMATIC, commit="f" * 40, changes=" M spice/strobe_preamp.spice\n")
    write_run(tmp_path, "crossing_wake", "wake ss_cold: wake_us=0.95\n")
    write_run(tmp_path, "crossing_delay", "delay ss_cold threshold_mv=20: delay_ns=7\n"
              "Not a sign-off. Configured netlists; runs in build/x/spec\n")
    text = records.document(tmp_path)
    failures = text.split("6. Failures")[1]
    assert "more than one commit" in " ".join(text.split()) and "     - ffffffffffff" in text
    assert "uncommitted changes to spice/strobe_preamp.spice" in failures
    assert "crossing_wake" in failures and "netlist not printed" in failures
    assert "crossing_delay\n     - netlist Configured netlists" in failures
    assert "Every cell" not in text


def test_drawn_cells():
    drawn = records.drawn_cells(records.CONFIG)
    assert list(drawn) == ["strobe_core"]
    assert drawn["strobe_core"]["layout"] == "build/gds/strobe_core.gds"


def netlist_run(folder, printed, subcircuits):
    place = folder / "spec" / "delay" / "tt"
    place.mkdir(parents=True, exist_ok=True)
    (place / "cells.spice").write_text("".join(f".subckt {name} A B\n.ends\n" for name in subcircuits))
    return records.Run("x", "c", 0, 1, f"delay tt: delay_ns=3\nNot a sign-off. {printed}; runs in build/x/spec\n", {}, folder)


def test_netlist_of_each_run(tmp_path):
    drawn = {"strobe_core": {"layout": "build/gds/strobe_core.gds"}}
    core = netlist_run(tmp_path / "a", "Schematic of strobe_mux, strobe_bias", ["strobe_mux", "strobe_bias", "STROBE_CORE"])
    assert records.netlist_cell(core, drawn) == "schematic, strobe_core extracted"
    plain = netlist_run(tmp_path / "b", "Schematic of strobe_mux, strobe_core", ["strobe_mux", "strobe_core"])
    assert records.netlist_cell(plain, drawn) == "schematic"
    unused = netlist_run(tmp_path / "c", "Schematic of strobe_mux", ["strobe_mux"])
    assert records.netlist_cell(unused, drawn) == "schematic"
    other = netlist_run(tmp_path / "d", "Extracted netlists", ["strobe_core"])
    assert records.netlist_cell(other, drawn) == "**Extracted netlists**"
    assert records.netlist_cell(run("delay tt: delay_ns=3\n"), drawn) == "**not printed**"


def test_wire_loads(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "a.spice").write_text("CWDP   DP   VSS 20f  $ estimated wire load\nXCR VR VSS cap W=8 L=8\n"
                                                "* CWOP is an estimated wire load\ncwon ON VSS 25f $ Estimated wire load and well\n")
    (tmp_path / "spice" / "b.spice").write_text("C1 a 0 1f\n")
    assert records.wire_loads(tmp_path) == {"a": 2}


def test_document_names_extracted_core(tmp_path):
    write_all(tmp_path)
    place = tmp_path / "crossing_delay" / "spec" / "delay" / "ss_cold_threshold_mv_20"
    place.mkdir(parents=True)
    (place / "cells.spice").write_text(".subckt strobe_core INP VBL\n.ends\n")
    write_run(tmp_path, "crossing_delay", "delay ss_cold threshold_mv=20: delay_ns=7\n"
              "Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, strobe_mux, strobe_bias, strobe_dac; runs in x\n")
    text = records.document(tmp_path)
    assert "     - schematic, strobe_core extracted" in text
    flat = " ".join(text.split())
    assert "An extracted strobe_core comes from its layout, build/gds/strobe_core.gds" in flat
    assert "Estimated wire loads are placed in " in flat
    assert "netlist" not in text.split("6. Failures")[1]


def test_document_channel_that_cannot_release(tmp_path):
    write_all(tmp_path)
    write_run(tmp_path, "pulses_2p8", "pulses ff_hot threshold_mv=2.8: ngspice: Error: CN is not 0.2 V above CP before the stimulus; "
              f"see {records.ROOT}/build/records/pulses_2p8/run.log\n" + SCHEMATIC)
    write_run(tmp_path, "hysteresis_2p8", "hysteresis ff_hot threshold_mv=2.8: hysteresis_mv=3.09, trip_error_mv=0.13, release_mv=-0.16\n"
              "hysteresis ff_hot threshold_mv=5.0: hysteresis_mv=3.09, trip_error_mv=0.10, release_mv=2.02\n" + SCHEMATIC)
    text = records.document(tmp_path)
    failures = text.split("6. Failures")[1]
    assert "   * - ff_hot threshold_mv=2.8\n     - **stopped**\n" in text
    assert "pulses bench stopped: ngspice: Error: CN is not 0.2 V above CP before the stimulus; see build/records/pulses_2p8/run.log" in failures
    assert "release point -0.16 mV, at least 1 mV (release_margin)" in failures
    assert "release point 2.02" not in failures


def test_nothing_failed():
    assert records.findings_section([])[-2] == "Nothing failed in these records."


def test_document_counts_short_samples(tmp_path):
    write_all(tmp_path, samples=29)
    text = records.document(tmp_path)
    assert "     - **29**" in text


def test_document_needs_every_run(tmp_path):
    write_all(tmp_path)
    (tmp_path / "crossing_delay.out").unlink()
    with pytest.raises(records.RecordError):
        records.document(tmp_path)


def test_failures_name_project_paths_relatively():
    text = f"opcore tt: the command of bench opcore exited with 1: RuntimeError: ngspice failed in {records.ROOT}/build/x.log\n"
    lines = records.failure_lines(run(text), ("opcore",))
    assert lines[2] == "- opcore at tt: the command of bench opcore exited with 1: RuntimeError: ngspice failed in build/x.log"
    assert records.failure_lines(run(text), ("mux",)) == []


# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

CORNERS = {"ss_cold": {"vdd": 1.62, "vddd": 1.62, "temp": -20.0}, "ff_hot": {"vdd": 1.98, "vddd": 1.98, "temp": 85.0}}


def test_project_corners():
    corners = records.load_corners(records.CONFIG)
    assert corners["ss_cold"] == {"vdd": 1.62, "vddd": 1.62, "temp": -20.0}
    assert corners["ff_hot_low"] == {"vdd": 1.62, "vddd": 1.62, "temp": 85.0}


def test_settings_of_a_place():
    assert records.settings("ss_cold temp=85 vdd=1.98 vddd=1.62", CORNERS) == ("ss_cold", {"vdd": 1.98, "vddd": 1.62, "temp": 85.0})
    assert records.settings("ff_hot threshold_mv=2.8", CORNERS) == ("ff_hot", {"vdd": 1.98, "vddd": 1.98, "temp": 85.0})


def test_settings_refuse_unknown_corner_and_garbled_words():
    with pytest.raises(records.RecordError):
        records.settings("ss_hot vdd=1.62", CORNERS)
    with pytest.raises(records.RecordError):
        records.settings("ss_cold vdd=low", CORNERS)
    with pytest.raises(records.RecordError):
        records.settings("", CORNERS)


def test_supply_points_of_a_recorded_run():
    text = (Path(__file__).parent / "cases" / "supplies_equal.out").read_text()
    points = records.supply_points([run(text)], CORNERS)
    assert sorted(points) == [("ff_hot", 1.62, 1.62), ("ff_hot", 1.62, 1.98), ("ff_hot", 1.98, 1.62), ("ff_hot", 1.98, 1.98)]
    own = points[("ff_hot", 1.98, 1.98)]
    assert own["channel"]["errors"] == 0
    assert own["power"]["vddd_current_ua"] == pytest.approx(0.00015922)
    assert own["sleep 85"]["current_ua"] == pytest.approx(0.065229)
    assert points[("ff_hot", 1.62, 1.98)]["sleep 85"]["current_ua"] == pytest.approx(0.057902)
    assert "channel" not in points[("ff_hot", 1.62, 1.98)]


def test_supply_points_keep_the_first_run_and_its_failures():
    first = run("power ss_cold vdd=1.62 vddd=1.98: vddd_current_ua=0.004\n")
    second = run("power ss_cold vdd=1.62 vddd=1.98: vddd_current_ua=0.009\n"
                 "channel ss_cold vdd=1.62 vddd=1.98: the deck of bench channel failed\n")
    points = records.supply_points([first, second], CORNERS)
    assert points[("ss_cold", 1.62, 1.98)]["power"]["vddd_current_ua"] == pytest.approx(0.004)
    assert points[("ss_cold", 1.62, 1.98)]["channel"] == {"failed": "the deck of bench channel failed"}
