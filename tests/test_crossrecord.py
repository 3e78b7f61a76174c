# Crossing record tests

import pytest

from meas import crossrecord
from meas.oprecord import RecordError

CONFIG = """include = "limits.toml"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40
"""
LIMITS = """[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "active_current"
figure = "wake.idd_ua"
max = 120
corners = ["tt"]

[[spec]]
name = "psrr_100k"
figure = "ac.psrr_100k_db"
min = 30
stretch = true

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
"""


def run(bench, corner, body, status=0, options=""):
    head = f"== run {bench} {corner}{' ' + options if options else ''}"
    note = "Not a sign-off. Schematic of pb_sleep, pb_kick; runs in build/signoff/crossings.sim"
    return "\n".join([head, body, note, f"== exit {status}"])


AC_TT = run("ac", "tt", "\n".join([
    "ac tt vcm=1.05: gain_db=73.959, pm_deg=88.826, fu_mhz=3.365, cmrr_db=59.683, psrr_100k_db=31.9",
    "ac tt vcm=1.2: gain_db=72.903, pm_deg=88.971, fu_mhz=3.473, cmrr_db=69.235, psrr_100k_db=32.1",
    "row dc_gain, met on the schematic: 73.959 dB (at least 66) at tt vcm=1.05",
]))
AC_SF = run("ac", "sf_cold", "\n".join([
    "ac sf_cold vcm=1.2: gain_db=43.407, pm_deg=74.856, fu_mhz=0.812, cmrr_db=33.835, psrr_100k_db=14.4",
    "row cmrr, missed on the schematic: 33.83479 dB (at least 46) at sf_cold vcm=1.2",
]), status=1)
WAKE_SPREAD = run("wake", "ss_cold", "\n".join([
    "wake ss_cold: idd_ua=20.1, out_min_v=0.89, g7_release_mv=-3, g7_2us_mv=0, biasr_release_mv=1.2, wake_us=0.65, wake_fine_us=0.81, kick_rise_mv=3.5, excursion_mv=4.1, vpre_charge_pc=1.7",
    "wake ss_cold mismatch: idd_ua=19.5..20.7(sigma 0.3), out_min_v=0.88..0.9(sigma 0.004), "
    "wake_us=0.61..1.72(sigma 0.25)",
]), options="--samples 20")
WAKE_FF = run("wake", "ff_hot", "\n".join([
    "wake ff_hot: idd_ua=101.1, out_min_v=0.897, g7_release_mv=0.5, g7_2us_mv=0, biasr_release_mv=-0.1, wake_us=0.289, wake_fine_us=0.42, kick_rise_mv=1.1, excursion_mv=8.2, vpre_charge_pc=0.9",
    "wake ff_hot vin=1.2: idd_ua=129.8, out_min_v=0.897, g7_release_mv=1.3, g7_2us_mv=0, "
    "biasr_release_mv=0.2, wake_us=0.507, wake_fine_us=0.611, kick_rise_mv=12.4, excursion_mv=0.02, vpre_charge_pc=2.7",
    "row active_current, missed on the schematic: 129.8343 uA (at most 120) at ff_hot vin=1.2",
]), status=1)


def write_case(tmp_path, *runs):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG.replace("limits.toml", str(tmp_path / "limits.toml")))
    log = tmp_path / "corners.log"
    log.write_text("\n".join(runs) + "\n")
    return config, log


def record(tmp_path, *runs):
    config, log = write_case(tmp_path, *runs)
    output = tmp_path / "crossings.rst"
    status = crossrecord.main([str(config), str(log), str(output), "--date", "2026-01-02",
                               "--commit", "abc1234"])
    return status, output.read_text() if output.exists() else ""


def test_tabulates_every_common_mode(tmp_path):
    status, text = record(tmp_path, AC_TT, AC_SF)
    assert status == 0
    assert "commit abc1234" in text
    assert "   * - tt vcm=1.05\n     - 73.959\n     - 88.826" in text
    assert "   * - sf_cold vcm=1.2\n     - 43.407" in text
    assert "sf, 1.62 V, -40 C, nominal passives" in text


def test_missed_row_is_listed_and_run_is_not_failed(tmp_path):
    status, text = record(tmp_path, AC_SF)
    assert status == 0
    assert "Row cmrr was missed by ac at sf_cold" in text
    assert "failed" not in text


def test_mismatch_spread_in_both_orders(tmp_path):
    for first, second in ((AC_TT, WAKE_SPREAD), (WAKE_SPREAD, AC_TT)):
        status, text = record(tmp_path, first, second)
        assert status == 0
        assert "   * - ss_cold\n     - 20\n     - 0.610\n     - 1.720\n     - 0.250" in text


OFFSET_SPREAD = run("offset", "tt", "\n".join([
    "offset tt mismatch: offset_mv=-7.31..6.02(sigma 2.45)",
    "row offset_sigma, met on the schematic: 2.45 mV (at most 4) at tt, sigma of 300 samples",
]), options="--samples 300")


def test_offset_spread_has_its_own_section(tmp_path):
    status, text = record(tmp_path, WAKE_SPREAD, OFFSET_SPREAD)
    assert status == 0
    assert "Input offset under mismatch" in text and "sigma (mV)" in text
    assert "   * - tt\n     - 300\n     - -7.310\n     - 6.020\n     - 2.450" in text


def test_plain_offset_run_has_no_columns(tmp_path):
    status, _ = record(tmp_path, run("offset", "tt", "offset tt: offset_mv=0.1"))
    assert status == 1


def test_crashed_run_is_a_failure(tmp_path):
    crashed = run("wake", "tt", "SIGNOFF ERROR: the deck of bench wake never uses {vin}",
                  status=2, options="--at vin=1.2")
    status, text = record(tmp_path, AC_TT, crashed)
    assert status == 0
    assert "The run of wake at tt (--at vin=1.2) failed with exit 2: SIGNOFF ERROR" in text


def test_nonzero_exit_without_a_missed_row_is_a_failure(tmp_path):
    body = "sleep tt: ipd_na=0.26"
    status, text = record(tmp_path, run("sleep", "tt", body, status=1))
    assert status == 0
    assert "The run of sleep at tt failed with exit 1." in text


def test_clean_log_has_no_misses(tmp_path):
    status, text = record(tmp_path, AC_TT)
    assert status == 0
    assert "No row was missed and every run finished." in text


@pytest.mark.parametrize("log", [
    AC_TT.replace("gain_db=73.959", "gain_db=7x3"),
    AC_TT.replace("== exit 0", ""),
    AC_TT.replace("ac tt vcm=1.2", "ac ss_cold vcm=1.2"),
    AC_TT.replace(", pm_deg=88.971", ""),
    AC_TT.replace("gain_db=73.959", "gain_db=nan"),
    "garbage before any run\n" + AC_TT,
    "",
])
def test_garbled_log_fails(tmp_path, log):
    status, _ = record(tmp_path, log)
    assert status == 1


def test_unknown_corner_fails(tmp_path):
    status, _ = record(tmp_path, AC_TT.replace(" tt", " unlisted_corner"))
    assert status == 1


def test_unknown_bench_fails(tmp_path):
    status, _ = record(tmp_path, run("model", "tt", "model tt: wake_error_pct=4"))
    assert status == 1


def test_spread_parsing():
    assert crossrecord.parse_value("0.61..1.72(sigma 0.25)", "here") == (0.61, 1.72, 0.25)
    assert crossrecord.parse_value("-1.5..0.4", "here") == (-1.5, 0.4)
    with pytest.raises(RecordError):
        crossrecord.parse_value("1.0..", "here")


def test_row_missed_where_it_does_not_hold_is_not_listed(tmp_path):
    status, text = record(tmp_path, WAKE_FF)
    assert status == 0
    assert "active_current" not in text
    assert ("   * - ff_hot vin=1.2\n     - 0.507\n     - 0.611\n     - 12.400\n     - 0.020\n     - 2.700\n     - 0.897\n"
            "     - 0.200\n     - 1.300") in text


def test_summary_line_with_left_out_figures(tmp_path):
    print("crossing record: a summary line that ends in 'and 1 more' keeps the figures it shows")
    sensor = run("sensor", "tt", "\n".join([
        "sensor tt: wake1_fc=30.9, sleep1_fc=21.4, in_charge_fc=30.907, node_error_mv=0.269 and 1 more",
        "row input_charge, met on the schematic: 30.90747 fC (at most 50) at tt",
    ]))
    status, text = record(tmp_path, sensor)
    assert status == 0
    assert "   * - tt\n     - 30.907\n     - 0.269\n" in text


def test_summary_line_without_a_shown_figure_fails(tmp_path):
    print("crossing record: a column whose figure the summary left out must fail")
    sensor = run("sensor", "tt", "sensor tt: wake1_fc=30.9, in_charge_fc=30.907 and 1 more")
    status, _ = record(tmp_path, sensor)
    assert status == 1


def test_stretch_row_is_marked(tmp_path):
    stretched = AC_SF.replace("row cmrr, missed", "row psrr_100k, missed")
    status, text = record(tmp_path, stretched)
    assert status == 0
    assert "Stretch row psrr_100k was missed by ac at sf_cold" in text


def test_point_of_two_runs_is_shown_once(tmp_path):
    again = AC_TT.replace("ac tt vcm=1.05: gain_db=73.959", "ac tt vcm=1.05: gain_db=73.959")
    status, text = record(tmp_path, AC_TT, again)
    assert status == 0
    assert text.count("   * - tt vcm=1.2\n") == 1


def test_point_of_two_runs_that_differ_fails(tmp_path):
    status, _ = record(tmp_path, AC_TT, AC_TT.replace("gain_db=72.903", "gain_db=71.0"))
    assert status == 1


def test_log_without_netlist_note_fails(tmp_path):
    bare = AC_TT.replace("Not a sign-off. Schematic of pb_sleep, pb_kick; runs in", "runs in")
    status, _ = record(tmp_path, bare)
    assert status == 1


@pytest.mark.parametrize("note, sentence", [
    ("Schematic of pb_sleep, pb_kick;", "simulated pb_sleep, pb_kick from their netlists"),
    ("Extracted netlists;", "simulated every block from its extracted layout"),
])
def test_netlist_note_names_what_was_simulated(tmp_path, note, sentence):
    status, text = record(tmp_path, AC_TT.replace("Schematic of pb_sleep, pb_kick;", note))
    assert status == 0
    assert sentence in text


def test_configured_netlists_need_every_cell_drawn(tmp_path):
    configured = AC_TT.replace("Schematic of pb_sleep, pb_kick;", "Configured netlists;")
    config, log = write_case(tmp_path, configured)
    output = tmp_path / "crossings.rst"
    arguments = [str(config), str(log), str(output), "--date", "2026-01-02", "--commit", "abc1234"]
    config.write_text(config.read_text() + '\n[library]\ncells = ["pb_core", "pb_kick"]\n'
                      'layout = "build/layout/{cell}.gds"\n')
    assert crossrecord.main(arguments) == 0
    assert "simulated every block from its extracted layout" in output.read_text()
    config.write_text(config.read_text().replace('layout = "build/layout/{cell}.gds"',
                                                 '[[cell]]\nname = "pb_core"\nlayout = "x.gds"'))
    assert crossrecord.main(arguments) == 1


def test_input_range_points_below_the_limits_are_listed(tmp_path):
    status, text = record(tmp_path, AC_TT, AC_SF)
    assert status == 0
    assert "The loop gain is 43.41 dB at sf_cold vcm=1.2, against at least 66 dB." in text
    assert "The CMRR is 33.8" in text
    assert "dB at sf_cold vcm=1.2, against at least 46 dB." in text
    assert "at tt vcm" not in text.split("over the input range")[1].split("Misses")[0]


def test_follower_headroom_uses_the_least_input(tmp_path):
    follower = run("op_follower", "sf_cold",
                   "op_follower sf_cold: vin=0.9..1.2, stg1_minus_bias_mv=-0.2..3.4, "
                   "vds1_ut=4.6..19.4, vds2_ut=6.8..19.6, supply_ua=16.8..17.6")
    status, text = record(tmp_path, follower)
    assert status == 0
    assert "The M1 drain-source voltage is 4.60 Ut at sf_cold" in text
    assert "M2 drain-source voltage is" not in text


def test_clean_input_range_says_so(tmp_path):
    status, text = record(tmp_path, AC_TT)
    assert status == 0
    assert "Every point meets them." in text
