"""Every gate, widened 10x in a scratch copy of tampad, fails a test.

Each mutation below rewrites one gate's line (a tolerance 10x looser, a limit
10x further out, a count 10x larger) in a copy of the package and runs the
test that holds that gate at its edge, written from the issue texts'
numbers; that test must now fail (pytest exit 1), and pass on the untouched
copy.  A value that gates nothing (where an edge is measured, a sweep, a
fixture, a corner's sections, supplies and temperatures) is changed instead,
and the test of what it does must fail.  Every value of tampad/spec.py has at
least one mutation, but those NOT_GATES lists with its reason, so a new gate
without an edge test fails here.
"""
from __future__ import annotations

import ast
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from tampad.characterise import ngspice

from conftest import ROOT
from scratch import copy_repo, run_tests

G = "tests/test_gates.py::"
S = "tests/test_spec.py::"
Q = "tests/test_quality.py::"
I = "tests/test_iq.py::"
P = "tests/test_paths.py::"
F = "tests/test_fit.py::"
M = "tests/test_mc.py::"
SPEC = "tampad/spec.py"
# (file, the gate's line as written, the line widened 10x, the test that holds it)
MUTATIONS = [
    (SPEC, "DELAY_REL, DELAY_ABS = 0.05, 2e-12", "DELAY_REL, DELAY_ABS = 0.5, 2e-12",
     G + "test_delay_and_slew_gate"),
    (SPEC, "DELAY_REL, DELAY_ABS = 0.05, 2e-12", "DELAY_REL, DELAY_ABS = 0.05, 2e-11",
     G + "test_delay_and_slew_gate"),
    (SPEC, "IV_REL, IV_ABS = 0.05, 50e-6", "IV_REL, IV_ABS = 0.5, 50e-6",
     G + "test_iv_gate"),
    (SPEC, "IV_REL, IV_ABS = 0.05, 50e-6", "IV_REL, IV_ABS = 0.05, 500e-6",
     G + "test_iv_gate"),
    (SPEC, "VIN_ABS = 2e-3", "VIN_ABS = 2e-2",
     "tests/test_receiver.py::test_threshold_limit_at_its_edges"),
    (SPEC, "FIXTURE_REL = 0.005", "FIXTURE_REL = 0.05",
     "tests/test_variants.py::test_own_fixture_limit_at_its_edges"),
    (SPEC, "BENCH_REL, BENCH_ABS = 0.01, 1e-6", "BENCH_REL, BENCH_ABS = 0.1, 1e-6",
     G + "test_bench_gate"),
    (SPEC, "BENCH_REL, BENCH_ABS = 0.01, 1e-6", "BENCH_REL, BENCH_ABS = 0.01, 1e-5",
     G + "test_bench_gate"),
    (SPEC, "SETTLED = 5e-4", "SETTLED = 5e-3", G + "test_pattern_settling_gate"),
    (SPEC, "VIN_REF_ABS = 0.2e-3", "VIN_REF_ABS = 2e-3",
     "tests/test_receiver.py::test_fine_threshold_bound_at_its_edges"),
    (SPEC, "VIN_REF_STEP = 10e-6", "VIN_REF_STEP = 100e-6",
     "tests/test_receiver.py::test_the_threshold_decks_sweep_as_set"),
    (SPEC, "VIN_SWEEP = 2e-3", "VIN_SWEEP = 20e-3", "tests/test_receiver.py::test_the_threshold_decks_sweep_as_set"),
    (SPEC, "VIN_FINE = 10e-6", "VIN_FINE = 100e-6", "tests/test_receiver.py::test_the_threshold_decks_sweep_as_set"),
    (SPEC, "VIN_MARGIN = 5e-3", "VIN_MARGIN = 50e-3", "tests/test_receiver.py::test_the_threshold_decks_sweep_as_set"),
    (SPEC, "VIN_FINE_RELTOL, VIN_FINE_VNTOL = 1e-7, 1e-10",
     "VIN_FINE_RELTOL, VIN_FINE_VNTOL = 1e-6, 1e-10", "tests/test_receiver.py::test_the_threshold_decks_sweep_as_set"),
    (SPEC, "VIN_FINE_RELTOL, VIN_FINE_VNTOL = 1e-7, 1e-10",
     "VIN_FINE_RELTOL, VIN_FINE_VNTOL = 1e-7, 1e-9", "tests/test_receiver.py::test_the_threshold_decks_sweep_as_set"),
    (SPEC, "WAVE_SETTLED = 2e-3", "WAVE_SETTLED = 2e-2", G + "test_waveform_settling_gate"),
    (SPEC, "WINDOW_EXTENSIONS = 3", "WINDOW_EXTENSIONS = 30", G + "test_window_rule"),
    (SPEC, "MEDIAN_REL = 0.25", "MEDIAN_REL = 2.5", G + "test_median_gate"),
    (SPEC, "RATING_REL = 0.15", "RATING_REL = 1.5", G + "test_rating_gate"),
    (SPEC, "DRIVE_REL = 1e-4", "DRIVE_REL = 1e-3", G + "test_drive_table_gate"),
    (SPEC, "MAX_IV_POINTS = 100", "MAX_IV_POINTS = 1000",
     "tests/test_ibis_format.py::test_lint_limit"),
    (SPEC, "MAX_WAVE_POINTS = 1000", "MAX_WAVE_POINTS = 10000",
     "tests/test_ibis_format.py::test_lint_limit"),
    (SPEC, "IV_AIM = 0.1", "IV_AIM = 1.0",
     G + "test_iv_table_points_miss_the_sweep_by_at_most_a_tenth_of_the_tolerance"),
    (SPEC, "\nWAVE_AIM = 1e-4", "\nWAVE_AIM = 1e-3",
     G + "test_waveform_points_miss_by_at_most_1e_4_of_the_swing"),
    (SPEC, "MERGE_AIM = 0.02", "MERGE_AIM = 0.2",
     "tests/test_merge.py::test_interpolated_merged_column_stays_within_the_aim"),
    (SPEC, "MERGE_LIMIT = 0.25", "MERGE_LIMIT = 2.5", G + "test_merge_iv_refusal_gate"),
    (SPEC, "MERGE_WAVE_AIM = 1e-4", "MERGE_WAVE_AIM = 1e-3",
     "tests/test_merge.py::test_interpolated_merged_column_stays_within_the_aim"),
    (SPEC, "MERGE_WAVE_LIMIT = 1e-3", "MERGE_WAVE_LIMIT = 1e-2",
     G + "test_merge_waveform_refusal_gate"),
    (SPEC, "FRACTION_TOL = 1e-6", "FRACTION_TOL = 1e-5", G + "test_merge_v_fixture_gate"),
    # the regularisation has no looser side: 10x either way must fail
    (SPEC, "CONDITION = 1e-2", "CONDITION = 1e-1",
     "tests/test_units.py::test_condition_gate_at_its_edge"),
    (SPEC, "CONDITION = 1e-2", "CONDITION = 1e-3",
     "tests/test_units.py::test_condition_gate_at_its_edge"),
    # -0.25..1.25 is 0..1 widened by 0.25 each side; 10x: -2.5..3.5
    (SPEC, "K_BOUNDS = (-0.25, 1.25)", "K_BOUNDS = (-2.5, 1.25)",
     "tests/test_variants.py::test_k_bounds_at_their_edges"),
    (SPEC, "K_BOUNDS = (-0.25, 1.25)", "K_BOUNDS = (-0.25, 3.5)",
     "tests/test_variants.py::test_an_edge_falls_back_exactly_past_the_bound"),
    (SPEC, "K_AIM = 5e-4", "K_AIM = 5e-3", G + "test_ku_kd_points_miss_by_at_most_5e_4"),
    (SPEC, "MAX_K_POINTS = 1000", "MAX_K_POINTS = 10000",
     G + "test_ku_kd_points_are_at_most_1000"),
    # CI's ledger (issue 37): the plan's 30 minutes at its edge; a count 10x
    # larger leaves the plan; a CPU a run and a test file's Python time 10x
    # smaller each change the plan README.md states
    (SPEC, "CI_PLAN_MINUTES = 30", "CI_PLAN_MINUTES = 300",
     "tests/test_ci_time.py::test_the_plan_gate_at_its_edge"),
    (SPEC, 'CI_PLAN_ROOM = {"use case 2": 16.0,', 'CI_PLAN_ROOM = {"use case 2": 160.0,',
     "tests/test_ci_time.py::test_the_plan_gate_at_its_edge"),
    (SPEC, '"load check: transistor": (516, 2.1)', '"load check: transistor": (5160, 2.1)',
     "tests/test_ci_time.py::test_cis_own_ledger_plans_within_its_limit"),
    (SPEC, '"load check: transistor": (516, 2.1)', '"load check: transistor": (516, 0.21)',
     "tests/test_ci_time.py::test_the_readme_shows_the_ledger"),
    (SPEC, '"tests/test_corners.py": 89.0', '"tests/test_corners.py": 8.9',
     "tests/test_ci_time.py::test_the_readme_shows_the_ledger"),
    # the first windows (issue 15's rule): time constants and floors
    (SPEC, "SETTLE_TAUS = 7.0", "SETTLE_TAUS = 70.0", G + "test_waveform_window_estimate"),
    (SPEC, "WAVE_WINDOW_MIN = 12e-9", "WAVE_WINDOW_MIN = 120e-9",
     G + "test_waveform_window_estimate"),
    (SPEC, "HALF_AFTER_WAVE = 3e-9", "HALF_AFTER_WAVE = 30e-9",
     G + "test_pattern_half_period_estimate"),
    (SPEC, "LOAD_MARGIN = 1.5", "LOAD_MARGIN = 15.0", G + "test_half_after_a_probe"),
    (SPEC, "LOAD_TEMP = 25.0", "LOAD_TEMP = 250.0",
     "tests/test_load_temp.py::test_every_element_of_the_load_carries_the_boards_temperature"),
    (SPEC, "STEP_POINTS = 64", "STEP_POINTS = 640", G + "test_step_rule"),
    (SPEC, "WAVE_STEP_MAX = 5e-12", "WAVE_STEP_MAX = 50e-12",
     G + "test_a_waveforms_step_stops_at_5_ps"),
    (SPEC, "WAVE_PROBE_STEP = 40e-12", "WAVE_PROBE_STEP = 400e-12",
     G + "test_the_waveform_probe_runs_at_40_ps"),
    (SPEC, "WAVE_MARGIN = 1.5", "WAVE_MARGIN = 15.0",
     G + "test_waveform_probe_sets_step_and_window"),
    (SPEC, "STEP_MIN, STEP_MAX = 1e-12, 200e-12", "STEP_MIN, STEP_MAX = 1e-11, 200e-12",
     G + "test_step_rule"),
    (SPEC, "STEP_MIN, STEP_MAX = 1e-12, 200e-12", "STEP_MIN, STEP_MAX = 1e-12, 2000e-12",
     G + "test_step_rule"),
    (SPEC, "PROBE_STEP = 5e-12", "PROBE_STEP = 50e-12", G + "test_the_step_probe_runs_at_5_ps"),
    (SPEC, "BATCH_RUNS = 8", "BATCH_RUNS = 80",
     "tests/test_batch.py::test_a_batch_holds_at_most_8_decks"),
    (SPEC, "STEP_ABS, STEP_REL = 0.2e-12, 1e-3", "STEP_ABS, STEP_REL = 2e-12, 1e-3",
     "tests/test_steps.py::test_step_bound_at_its_edges"),
    (SPEC, "STEP_ABS, STEP_REL = 0.2e-12, 1e-3", "STEP_ABS, STEP_REL = 0.2e-12, 1e-2",
     "tests/test_steps.py::test_step_bound_at_its_edges"),
    (SPEC, "STEP_FINER = 4", "STEP_FINER = 40",
     "tests/test_steps.py::test_step_bound_at_its_edges"),
    (SPEC, "WAVE_REF_STEP = 2e-12", "WAVE_REF_STEP = 20e-12",
     "tests/test_wave_reference.py::test_the_reference_runs_at_2_ps_and_shares_no_template"),
    (SPEC, "WAVE_REF_T50 = 1e-12", "WAVE_REF_T50 = 10e-12",
     "tests/test_wave_reference.py::test_the_reference_gate_at_its_edges"),
    (SPEC, "IV_STEP = 0.01", "IV_STEP = 0.1",
     G + "test_iv_check_samples_half_a_step_off_the_sweep"),
    # IBIS Quality 3.0 in tampad lint: looser by 10x (a sweep or a reach that
    # asks a tenth as far, a count a tenth as large, a tolerance 10x wider)
    (SPEC, "IV_SWEEP = (-1.0, 2.0)", "IV_SWEEP = (-0.1, 2.0)", Q + "test_sweep_gate"),
    (SPEC, "IV_SWEEP = (-1.0, 2.0)", "IV_SWEEP = (-1.0, 0.2)", Q + "test_sweep_gate"),
    # the POWER Clamp's least reach, 0, has no tenth: it moves down a whole Vcc
    (SPEC, 'IQ_CLAMP_REACH = {"POWER Clamp": 0.0, "GND Clamp": 1.0}',
     'IQ_CLAMP_REACH = {"POWER Clamp": -1.0, "GND Clamp": 1.0}',
     Q + "test_clamp_reach_gate"),
    (SPEC, 'IQ_CLAMP_REACH = {"POWER Clamp": 0.0, "GND Clamp": 1.0}',
     'IQ_CLAMP_REACH = {"POWER Clamp": 0.0, "GND Clamp": 0.1}',
     Q + "test_clamp_reach_gate"),
    (SPEC, "IQ_ZERO_REL = 0.01", "IQ_ZERO_REL = 0.1", Q + "test_zero_crossing_gate"),
    (SPEC, "IQ_MONOTONIC_REL = 1e-6", "IQ_MONOTONIC_REL = 1e-5",
     Q + "test_monotonic_gate"),
    (SPEC, "IQ_LEAK = 1e-6", "IQ_LEAK = 1e-5", Q + "test_leakage_gate"),
    (SPEC, "IQ_TRANSITION_POINTS = 10", "IQ_TRANSITION_POINTS = 1",
     Q + "test_transition_points_gate"),
    (SPEC, "IQ_TRANSITION_BAND = (0.1, 0.9)", "IQ_TRANSITION_BAND = (0.01, 0.9)",
     Q + "test_transition_points_gate"),
    (SPEC, "IQ_TRANSITION_BAND = (0.1, 0.9)", "IQ_TRANSITION_BAND = (0.1, 0.99)",
     Q + "test_transition_points_gate"),
    (SPEC, "IQ_FIXTURE_END = 2e-3", "IQ_FIXTURE_END = 2e-2", Q + "test_fixture_end_gate"),
    (SPEC, "IQ_LOAD_LINE_WARN, IQ_LOAD_LINE_ERROR = 0.02, 0.10",
     "IQ_LOAD_LINE_WARN, IQ_LOAD_LINE_ERROR = 0.2, 0.10", Q + "test_load_line_gate"),
    (SPEC, "IQ_LOAD_LINE_WARN, IQ_LOAD_LINE_ERROR = 0.02, 0.10",
     "IQ_LOAD_LINE_WARN, IQ_LOAD_LINE_ERROR = 0.02, 1.0", Q + "test_load_line_gate"),
    (SPEC, "IQ_RAMP_DV = 0.05", "IQ_RAMP_DV = 0.5", Q + "test_ramp_dv_gate"),
    (SPEC, "IQ_RAMP_DT = 0.10", "IQ_RAMP_DT = 1.0", Q + "test_ramp_dt_gate"),
    # issue 28's checks (tampad's readings): a tread 10x flatter, a double count
    # 10x larger, a bend 10x larger, a count a tenth, a band wider
    (SPEC, "IQ_STAIR_TREAD = 0.1", "IQ_STAIR_TREAD = 0.01", I + "test_stair_gate"),
    (SPEC, "IQ_DOUBLE_COUNT = 0.5", "IQ_DOUBLE_COUNT = 5.0",
     I + "test_double_count_gate"),
    (SPEC, "IQ_BEND_POINTS = 10", "IQ_BEND_POINTS = 1", I + "test_bend_points_gate"),
    (SPEC, "IQ_BEND_MIN = 0.25", "IQ_BEND_MIN = 2.5",
     I + "test_a_bend_counts_from_a_quarter_of_the_steepest_slope"),
    (SPEC, "IQ_BEND_BAND = (0.1, 0.9)", "IQ_BEND_BAND = (0.01, 0.9)",
     I + "test_bend_points_gate"),
    (SPEC, "IQ_BEND_BAND = (0.1, 0.9)", "IQ_BEND_BAND = (0.1, 0.99)",
     I + "test_bend_points_gate"),
    *[(SPEC, "IQ_PKG_R, IQ_PKG_L, IQ_PKG_C = 10.0, 100e-9, 100e-12", new,
       Q + "test_package_gate") for new in (
        "IQ_PKG_R, IQ_PKG_L, IQ_PKG_C = 100.0, 100e-9, 100e-12",
        "IQ_PKG_R, IQ_PKG_L, IQ_PKG_C = 10.0, 1000e-9, 100e-12",
        "IQ_PKG_R, IQ_PKG_L, IQ_PKG_C = 10.0, 100e-9, 1000e-12")],
    # what the devices stand (kit facts, refused as input beyond them)
    (SPEC, "VDD_RANGE = (1.08, 1.65)", "VDD_RANGE = (0.108, 1.65)",
     G + "test_supply_and_temperature_limits"),
    (SPEC, "VDD_RANGE = (1.08, 1.65)", "VDD_RANGE = (1.08, 16.5)",
     G + "test_supply_and_temperature_limits"),
    (SPEC, "IOVDD_MAX = 3.6", "IOVDD_MAX = 36.0", G + "test_supply_and_temperature_limits"),
    (SPEC, "TEMP_RANGE = (-40.0, 125.0)", "TEMP_RANGE = (-400.0, 125.0)",
     G + "test_supply_and_temperature_limits"),
    (SPEC, "TEMP_RANGE = (-40.0, 125.0)", "TEMP_RANGE = (-40.0, 1250.0)",
     G + "test_supply_and_temperature_limits"),
    (SPEC, "SUPPLY_TOL_MAX = 0.10", "SUPPLY_TOL_MAX = 1.0", G + "test_supply_tolerance_limit"),
    # no gates: where edges are measured, the sweeps, the fixture, the corners and
    # their supplies and temperatures, each held by what it does (tests/test_spec.py)
    (SPEC, "DELAY_LEVEL = 0.5", "DELAY_LEVEL = 0.05",
     S + "test_load_decks_measure_delays_at_50_and_slews_at_20_80"),
    (SPEC, "SLEW_LOW, SLEW_HIGH = 0.2, 0.8", "SLEW_LOW, SLEW_HIGH = 0.02, 0.8",
     S + "test_ramp_takes_the_20_80_part_of_an_edge"),
    (SPEC, "SLEW_LOW, SLEW_HIGH = 0.2, 0.8", "SLEW_LOW, SLEW_HIGH = 0.2, 0.98",
     S + "test_load_decks_measure_delays_at_50_and_slews_at_20_80"),
    (SPEC, "IV_SWEEP = (-1.0, 2.0)", "IV_SWEEP = (-10.0, 2.0)",
     S + "test_the_dc_sweeps_run_from_minus_vdd_to_twice_vdd"),
    (SPEC, "IV_SWEEP = (-1.0, 2.0)", "IV_SWEEP = (-1.0, 20.0)",
     S + "test_the_dc_sweeps_run_from_minus_vdd_to_twice_vdd"),
    (SPEC, "R_FIXTURE = 50.0", "R_FIXTURE = 500.0",
     S + "test_the_standard_fixtures_are_50_ohm_to_each_rail"),
    (SPEC, '"min": ("sg13g2_io_slow_1p08V_3p0V_125C.lib", 3.0, 1.08, 125.0)',
     '"min": ("sg13g2_io_slow_1p08V_3p0V_125C.lib", 30.0, 1.08, 125.0)',
     S + "test_the_kit_reference_runs_at_each_libertys_own_conditions"),
    (SPEC, '"min": {"mos": "mos_ss", "res": "res_wcs", "dio": "dio_ss"}',
     '"min": {"mos": "mos_tt", "res": "res_typ", "dio": "dio_tt"}',
     S + "test_each_corner_runs_the_kits_own_sections"),
    (SPEC, "SUPPLY_TOL = 0.10", "SUPPLY_TOL = 0.01",
     S + "test_a_request_with_the_defaults_runs_each_corner_as_issue_7_says"),
    (SPEC, "TEMP_HOT, TEMP_COLD = 125.0, -40.0", "TEMP_HOT, TEMP_COLD = 85.0, -40.0",
     S + "test_a_request_with_the_defaults_runs_each_corner_as_issue_7_says"),
    (SPEC, "TEMP_HOT, TEMP_COLD = 125.0, -40.0", "TEMP_HOT, TEMP_COLD = 125.0, -4.0",
     S + "test_a_request_with_the_defaults_runs_each_corner_as_issue_7_says"),
    (SPEC, 'IOVDD_TYP, VDD_TYP, TEMP_TYP = LIBERTIES["typ"][1:]',
     "IOVDD_TYP, VDD_TYP, TEMP_TYP = 3.3, 1.2, 2.5",
     S + "test_a_request_with_the_defaults_runs_each_corner_as_issue_7_says"),
    # the rule's thresholds (each moves loads into another class)
    *[("tampad/models/variants.py", old, new,
       "tests/test_variants.py::test_rule_at_its_edges") for old, new in (
        ("R_WEAK = 1e3 ", "R_WEAK = 1e4 "), ("Z_LIGHT = 140.0", "Z_LIGHT = 1400.0"),
        ("MID_BAND = (0.25, 0.75)", "MID_BAND = (0.025, 0.75)"),
        ("MID_BAND = (0.25, 0.75)", "MID_BAND = (0.25, 0.975)"),
        ("R_TERM_SPLIT = 65.0", "R_TERM_SPLIT = 650.0"),
        ("R_TERM_MAX = 200.0", "R_TERM_MAX = 2000.0"), ("R_STD = 100.0", "R_STD = 1000.0"),
        ("R_PULLDOWN_SPLIT = 250.0", "R_PULLDOWN_SPLIT = 2500.0"))],
    # Liberty (issue 16): the definitions written, the kit's rule, the gates at their
    # edges, the axes against the kit's own files, the off-grid points and CI's sample
    (SPEC, "LIB_SLEW_LOW, LIB_SLEW_HIGH = 0.1, 0.9", "LIB_SLEW_LOW, LIB_SLEW_HIGH = 0.01, 0.9",
     "tests/test_liberty_writer.py::test_pins_as_liberty_spells_them"),
    (SPEC, "LIB_SLEW_LOW, LIB_SLEW_HIGH = 0.1, 0.9", "LIB_SLEW_LOW, LIB_SLEW_HIGH = 0.1, 0.99",
     "tests/test_liberty_writer.py::test_pins_as_liberty_spells_them"),
    (SPEC, "LIB_PROVED_LOAD = 47e-12", "LIB_PROVED_LOAD = 4.7e-12",
     "tests/test_liberty_writer.py::test_the_pad_loads_reach_the_largest_lumped_load_proved"),
    # issue 47: the limits' edge, 10x wider, no longer sees the pad's own 0.249 pF
    # (0.53 % of 47 pF) that a writer without it leaves off the axis
    # issue 47: the fill rule, the least measured count, the kit's sample, the
    # receivers' axis
    (SPEC, "KIT_MIN_MEASURED = 6", "KIT_MIN_MEASURED = 60",
     "tests/test_liberty_read.py::test_fewer_measured_entries_than_the_minimum_cannot_be_judged"),
    (SPEC, "KIT_FILL_STEP = 1e-15", "KIT_FILL_STEP = 1e-14",
     "tests/test_liberty_read.py::test_the_kits_receivers_hold_fill_where_issue_47_says"),
    (SPEC, "LIB_KIT_SAMPLE = ((0, 6), (0, 1, 2, 3, 4, 5))", "LIB_KIT_SAMPLE = ((0, 6), (0, 2, 5))",
     "tests/test_liberty_read.py::test_the_kit_sample_stands_on_a_measured_row_of_every_table"),
    (SPEC, "PATH_RX_STEPS = 600", "PATH_RX_STEPS = 60",
     "tests/test_paths.py::test_the_runs_step_by_count_and_hold_the_edge_floor"),
    (SPEC, "PATH_RX_WINDOW = ", "PATH_RX_WINDOW = 10 * ",
     "tests/test_paths.py::test_the_runs_step_by_count_and_hold_the_edge_floor"),
    (SPEC, "LIB_LIMIT_EDGE = 1e-3", "LIB_LIMIT_EDGE = 1e-2",
     "tests/test_liberty_limits.py::test_the_issues_case_is_caught_at_the_edge"),
    (SPEC, "LIB_CHECK_SAMPLE = ((0, 1, -2, -1), (0, 1, -2, -1))",
     "LIB_CHECK_SAMPLE = ((0, 1, -2, -1), (0, 1, 4, 5))",
     "tests/test_liberty.py::test_offgrid_points_are_off_the_grid_in_both_axes_and_reach_the_last_interval"),
    (SPEC, "LIB_CAP_REL = 0.05", "LIB_CAP_REL = 0.5",
     "tests/test_liberty.py::test_the_capacitance_gate_at_its_edge"),
    (SPEC, "LIB_OFFGRID_POINTS = 5", "LIB_OFFGRID_POINTS = 50",
     "tests/test_liberty.py::test_offgrid_points_are_off_the_grid_in_both_axes_and_reach_the_last_interval"),
    (SPEC, "(-1, 0, 0.4, 0.6), (-1, -1, 0.5, 0.5))", "(-1, 0, 0.4, 0.6), (0, 0, 0.5, 0.5))",
     "tests/test_liberty.py::test_offgrid_points_are_off_the_grid_in_both_axes_and_reach_the_last_interval"),
    (SPEC, "LIB_CHECK_SAMPLE = ((0, 1, -2, -1), (0, 1, -2, -1))",
     "LIB_CHECK_SAMPLE = ((0, 2, -2, -1), (0, 1, -2, -1))",
     "tests/test_liberty.py::test_offgrid_points_are_off_the_grid_in_both_axes_and_reach_the_last_interval"),
    (SPEC, "LIB_C2P_TRANSITIONS = (0.02e-9,", "LIB_C2P_TRANSITIONS = (0.2e-9,",
     "tests/test_liberty.py::test_the_axes_are_the_kits"),
    (SPEC, "LIB_PAD_TRANSITIONS = (0.12e-9,", "LIB_PAD_TRANSITIONS = (1.2e-9,",
     "tests/test_liberty.py::test_the_axes_are_the_kits"),
    (SPEC, '"sg13g2_IOPadOut30mA": (2e-12,', '"sg13g2_IOPadOut30mA": (0.2e-12,',
     "tests/test_liberty.py::test_the_axes_are_the_kits"),
    (SPEC, "LIB_P2C_LOADS = (0.024e-12,", "LIB_P2C_LOADS = (0.0024e-12,",
     "tests/test_liberty.py::test_the_axes_are_the_kits"),
    # the line and name limits, as lint applies them
    (SPEC, "MAX_LINE = 80", "MAX_LINE = 800",
     "tests/test_ibis_format.py::test_lint_line_length"),
    (SPEC, '"file base": 40, "file extension": 3, "component": 40',
     '"file base": 400, "file extension": 30, "component": 400',
     "tests/test_ibis_format.py::test_lint_limit"),
    (SPEC, '"pin_name": 5, "signal_name": 40, "model_name": 40, '
     '"model": 40', '"pin_name": 50, "signal_name": 400, "model_name": 400, "model": 400',
     "tests/test_ibis_format.py::test_lint_limit"),
    (SPEC, '"selector": 40, "description": 60',
     '"selector": 400, "description": 600', "tests/test_ibis_format.py::test_lint_limit"),
    # the whole timed paths (issue 38): the gate, the SDC, the kit's standard
    # cells and the runs' count, each held by a test of tests/test_paths.py
    # that runs no ngspice
    (SPEC, "PATH_REL = 0.10", "PATH_REL = 1.0", P + "test_the_path_gate_at_its_edge"),
    (SPEC, "PATH_CLOCK_PERIOD = 100e-9", "PATH_CLOCK_PERIOD = 1000e-9",
     P + "test_the_sdc_says_what_issue_38s_paths_use"),
    (SPEC, "PATH_CLOCK_TRANSITION = 0.1e-9", "PATH_CLOCK_TRANSITION = 1e-9",
     P + "test_the_sdc_says_what_issue_38s_paths_use"),
    (SPEC, "PATH_INPUT_TRANSITION = 0.1e-9", "PATH_INPUT_TRANSITION = 1e-9",
     P + "test_the_sdc_says_what_issue_38s_paths_use"),
    (SPEC, "PATH_IO_DELAY = 0.0", "PATH_IO_DELAY = 1e-9",
     P + "test_the_sdc_says_what_issue_38s_paths_use"),
    (SPEC, 'PATH_LOAD = "lumped_4p"', 'PATH_LOAD = "lumped_47p"',
     P + "test_the_sdc_says_what_issue_38s_paths_use"),
    (SPEC, "PATH_DERATE = 1.0", "PATH_DERATE = 10.0",
     P + "test_the_sdc_says_what_issue_38s_paths_use"),
    (SPEC, '"min": "sg13g2_stdcell_slow_1p08V_125C.lib"',
     '"min": "sg13g2_stdcell_slow_1p35V_125C.lib"',
     P + "test_the_stdcell_libraries_are_the_kits_at_each_corners_conditions"),
    (SPEC, "PATH_STEPS = 1000", "PATH_STEPS = 10000",
     P + "test_the_runs_step_by_count_and_hold_the_edge_floor"),
    (SPEC, "PATH_EDGE_STEPS = 8", "PATH_EDGE_STEPS = 80",
     P + "test_the_runs_step_by_count_and_hold_the_edge_floor"),
    # use case 2 (issue 29): AICc's orders and flag, the normality level, the
    # synthetic verdict and its cases, the design and the held-out gate, each
    # by a test of tests/test_fit.py that runs no ngspice
    (SPEC, "FIT_ORDERS = (1, 6)", "FIT_ORDERS = (1, 5)", F + "test_the_orders_tried_are_1_to_6"),
    (SPEC, "AICC_GAP = 2.0", "AICC_GAP = 20.0", F + "test_the_gap_flag_at_its_edge"),
    (SPEC, "NORMALITY_ALPHA = 0.05", "NORMALITY_ALPHA = 0.5",
     F + "test_the_normality_verdict_at_its_5_percent_edge"),
    (SPEC, "SYNTHETIC_SEEDS = 50", "SYNTHETIC_SEEDS = 500",
     F + "test_the_synthetic_cases_are_what_their_script_writes"),
    (SPEC, "SYNTHETIC_ORDERS = 2", "SYNTHETIC_ORDERS = 20",
     F + "test_the_planted_order_in_45_of_50_seeds"),
    (SPEC, "SYNTHETIC_HITS = 45", "SYNTHETIC_HITS = 4.5",
     F + "test_the_synthetic_verdict_at_its_edge"),
    (SPEC, "HELDOUT_PER_CORNER = 3", "HELDOUT_PER_CORNER = 30",
     F + "test_the_held_out_points_are_in_no_design"),
    (SPEC, "FIT_IOVDD = (1.62, 3.63)", "FIT_IOVDD = (1.62, 36.3)", F + "test_the_design_by_count"),
    (SPEC, "FIT_TEMP = (-40.0, 125.0)", "FIT_TEMP = (-40.0, 1250.0)",
     F + "test_the_design_by_count"),
    (SPEC, "HELDOUT_REL, HELDOUT_ABS = 0.05, 50e-6", "HELDOUT_REL, HELDOUT_ABS = 0.5, 50e-6",
     F + "test_the_held_out_gate_at_its_edge_fails_one_table_alone"),
    (SPEC, "HELDOUT_REL, HELDOUT_ABS = 0.05, 50e-6", "HELDOUT_REL, HELDOUT_ABS = 0.05, 500e-6",
     F + "test_the_held_out_gate_at_its_edge_fails_one_table_alone"),
    (SPEC, "FIT_GRID = (5, 5)", "FIT_GRID = (50, 5)", F + "test_the_design_by_count"),
    (SPEC, "FIT_INTERIOR = 12", "FIT_INTERIOR = 120", F + "test_the_design_by_count"),
    (SPEC, "(2.4, 85.0))", "(2.4, 25.0))", F + "test_the_held_out_points_are_in_no_design"),
    (SPEC, "FIT_CI_GRID = (5, 5)", "FIT_CI_GRID = (50, 5)", F + "test_the_design_by_count"),
    # use case 3 (issue 39): each by a test of tests/test_mc.py that runs no ngspice
    (SPEC, "MC_SAMPLES = 100", "MC_SAMPLES = 1000",
     M + "test_the_brief_asks_100_samples_and_a_fixed_seed"),
    (SPEC, "MC_SEED = 3900", "MC_SEED = 39000",
     M + "test_the_brief_asks_100_samples_and_a_fixed_seed"),
    (SPEC, "MC_MEAN_REL = 0.01", "MC_MEAN_REL = 0.1", M + "test_the_mean_gate_at_its_edge"),
    (SPEC, "MC_CI_SAMPLES = 20", "MC_CI_SAMPLES = 200",
     M + "test_cis_sample_fits_its_ledger_count"),
    (SPEC, "MC_PROXY_NMOS = (4.4e-6, 0.6e-6)", "MC_PROXY_NMOS = (44e-6, 0.6e-6)",
     M + "test_the_proxies_are_the_output_stages_fingers_at_the_stated_bias"),
    (SPEC, "MC_PROXY_PMOS = (6.66e-6, 0.6e-6)", "MC_PROXY_PMOS = (6.66e-6, 6e-6)",
     M + "test_the_proxies_are_the_output_stages_fingers_at_the_stated_bias"),
    (SPEC, "MC_PROXY_VTH_DENSITY = 100e-9", "MC_PROXY_VTH_DENSITY = 1000e-9",
     M + "test_the_proxies_are_the_output_stages_fingers_at_the_stated_bias"),
    (SPEC, "MC_PROXY_VDS_LIN = 0.1", "MC_PROXY_VDS_LIN = 1.0",
     M + "test_the_proxies_are_the_output_stages_fingers_at_the_stated_bias"),
    (SPEC, "MC_MEAN_POINTS = (0.25, 0.5, 0.75)", "MC_MEAN_POINTS = (2.5, 0.5, 0.75)",
     M + "test_the_mean_check_holds_the_pad_at_its_three_points"),
    (SPEC, "MC_WIDEN_SIGMA = 3.0", "MC_WIDEN_SIGMA = 30.0",
     M + "test_the_widening_moves_each_column_outward_on_its_own_side"),
]
# Values of tampad/spec.py that no mutation widens, each with the reason.
NOT_GATES = {
    **{n: "no code reads it until its issue lands (spec.json: 'not yet'); "
          "tests/test_spec.py holds it to the issue text"
       for n in ("R_PULLDOWN_LINE", "EXTRACTED_MEDIAN_REL")},
    "SYNTHETIC_HITS_AIM": "the aim reports/fit.md states beside the synthetic hits; it "
                          "gates nothing (SYNTHETIC_HITS does)",
    "FIT_SPEEDUP": "a benchmark's goal (make bench; KNOWN_GAPS 'bench fit'), never a "
                   "timed test",
    "FIT_LOADS": "which test loads the fits' playback plays; every row of each is held "
                 "within max(5 %, 2 ps) by the playback test (with ngspice; no scratch "
                 "copy reruns it)",
    "IOVDD_NOMINAL": "no code reads it: the tests' supplies span it (tests/test_spec.py)",
    "RING_PEAKS": "shapes the probe's window for a ringing net, gates nothing: the "
                  "check's own runs are held to SETTLED with the doublings' count as "
                  "before, and the ringing loads' session test holds the windows "
                  "(with ngspice; no scratch copy reruns it)",
    "RING_REACH": "a hard stop on the window a ring may ask for: past it the doublings' "
                  "count judges, and refuses, as before (tests/test_ringing.py holds "
                  "both sides of it on synthetic rings relative to the value); the "
                  "ringing loads' session test holds the windows (with ngspice)",
    "LIB_RX_TRANSITIONS": "shapes the receivers' grid among the kit's points, gates "
                          "nothing: CI's off-grid test holds the first and the last "
                          "cell of every table (with ngspice; no scratch copy reruns "
                          "it), studies/rx_interp.py every interval (a study outside CI, "
                          "reports/rx_interp.md)",
    "LIB_PROBE_STEP": "shapes the first window and step of a run, gates nothing: every "
                      "run is held to SETTLED and its step to the count "
                      "(tests/test_liberty_steps.py)",
    **{n: "held at its edge by tests/test_liberty_steps.py (the chosen count within "
          "the bound against a 4x finer step, half the count not), with ngspice; no "
          "scratch copy reruns it"
       for n in ("LIB_STEP_POINTS", "LIB_STEP_REL", "LIB_STEP_ABS", "LIB_CHARGE_STEPS")},
    "CI_MINUTES": "the report's words only: the gate is CI_LEDGER's counts and its "
                  "plan within CI_PLAN_MINUTES (issue 37)",
    "CI_CORES": "the issues' 2 cores, which the plan divides the ledger's CPU by; "
                "tests/test_spec.py holds it to the issue text, and the plan's edge "
                "test is written from the issue's 2 cores",
}


def _spec_assignments() -> list[tuple[int, int, set[str]]]:
    """(first line, last line, names) of each assignment in tampad/spec.py."""
    out = []
    for node in ast.parse((ROOT / SPEC).read_text()).body:
        if isinstance(node, ast.Assign):
            names = {n.id for t in node.targets for n in ast.walk(t)
                     if isinstance(n, ast.Name)}
            out.append((node.lineno, node.end_lineno, names))
    return out


def _spec_names() -> set[str]:
    return set().union(*(names for _, _, names in _spec_assignments()))


def _widened_names() -> set[str]:
    """The names whose assignment a mutation of tampad/spec.py rewrites."""
    text = (ROOT / SPEC).read_text()
    out = set()
    for path, old, _, _ in MUTATIONS:
        if path != SPEC:
            continue
        at = text.index(old) + len(old) - len(old.lstrip("\n"))
        first = text.count("\n", 0, at) + 1
        last = first + old.strip("\n").count("\n")
        out |= set().union(*(names for a, b, names in _spec_assignments()
                             if a <= last and first <= b))
    return out


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    """A copy of the package and its tests, as they are now."""
    return copy_repo(tmp_path_factory.mktemp("widen") / "base")


_run = run_tests


def _widened(scratch, k: int) -> tuple[int, str]:
    path, old, new, test = MUTATIONS[k]
    copy = scratch.parent / f"m{k:02d}"
    shutil.copytree(scratch, copy)
    p = copy / path
    text = p.read_text()
    assert text.count(old) == 1, f"{path}: '{old}' is not in the file once"
    p.write_text(text.replace(old, new))
    r = _run(copy, [test])
    shutil.rmtree(copy, ignore_errors=True)
    return r.returncode, r.stdout[-600:] + r.stderr[-600:]


def test_every_spec_value_is_widened_by_a_mutation():
    """Every value of tampad/spec.py, but the listed non-gates (each with its
    reason), and no non-gate both listed and widened."""
    widened, names = _widened_names(), _spec_names()
    assert widened | set(NOT_GATES) == names, sorted(names - widened - set(NOT_GATES))
    assert not widened & set(NOT_GATES), sorted(widened & set(NOT_GATES))
    assert all(len(why) > 20 for why in NOT_GATES.values())


def test_the_guarding_tests_pass_untouched(scratch):
    r = _run(scratch, sorted({m[3] for m in MUTATIONS}))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]


def test_every_gate_widened_tenfold_fails_a_test(scratch):
    with ThreadPoolExecutor(max_workers=ngspice.n_jobs()) as pool:
        got = list(pool.map(lambda k: _widened(scratch, k), range(len(MUTATIONS))))
    survived = [f"{MUTATIONS[k][0]}: {MUTATIONS[k][2]} (rc {rc})\n{out}"
                for k, (rc, out) in enumerate(got) if rc != 1]
    assert not survived, "widened gates no test caught (or that did not run):\n" + \
        "\n".join(survived)
