# Mutations: each way of breaking a gate, and the tests that turned red

Run on 2026-12-17 on commit 4aaf5bc's tree with `taskset -c 2,3 bash tests/mutate.sh <every name not read by faults.test>`
(174 mutations of `tests/cases/mutations/*.txt`, beside a CI run on cores 0-1 and a sign-off on cores 4-7); the one
that did not apply (its pattern predated a merge) was corrected and rerun alone.  The four mutations read by
`faults.test` (fault_error_caught, fault_stale_patch_ok, fault_expected_pass_any, fault_scan_blind) take the fault
suite's simulations each and were last run on commit beca905 (`reports/runtimes.md`, issue 24: each turned its test red).
A mutation is applied to a copy of the tree under `build/mutations/<name>`; `red:` lists the tests that failed
(a file error is a test file that stopped).  Every one turned at least one test red.

| mutation | list | red tests |
|---|---|---|
| inf_passes | garbled.txt | garbled-bias-1 garbled-hand-1 garbled-verdict-1 garbled-verdict-2 garbled-verdict-3 garbled-verdict-4 |
| nan_accepted | garbled.txt | garbled-bias-1 garbled-bias-2 garbled-hand-1 garbled-verdict-1 garbled-verdict-2 garbled-verdict-3 garbled-verdict-4 |
| nolimit_any_reading | garbled.txt | garbled-measure-5 garbled-verdict-2 garbled-verdict-4 |
| table_nan_to_worst | garbled.txt | garbled-verdict-4 |
| fails_unnamed_nolimit | garbled.txt | garbled-verdict-4 |
| fails_unnamed_limit | garbled.txt | garbled-verdict-4 |
| supply_nan | garbled.txt | garbled-verdict-3 |
| runner_nan_accepted | garbled.txt | garbled-runner-1 garbled-runner-2 |
| runner_unparsed_skipped | garbled.txt | garbled-runner-1 garbled-runner-2 |
| runner_twice_kept | garbled.txt | garbled-runner-1 garbled-runner-2 |
| runner_error_line_ignored | garbled.txt | garbled-runner-1 garbled-runner-2 |
| runner_log_unnamed | garbled.txt | garbled-runner-2 runner-5a |
| phasor_unchecked | garbled.txt | garbled-measure-1 garbled-measure-2 |
| figures_run_unnamed | garbled.txt | garbled-measure-1 garbled-measure-2 garbled-measure-3 garbled-measure-4 garbled-measure-5 |
| mc_sample_1e9 | garbled.txt | garbled-measure-4 |
| nf_part_zero | garbled.txt | garbled-measure-3 |
| bias_nan_current | garbled.txt | garbled-bias-1 garbled-bias-2 |
| bias_missing_zero | garbled.txt | garbled-bias-1 |
| bias_run_unnamed | garbled.txt | garbled-bias-2 |
| hand_nan | garbled.txt | garbled-hand-1 |
| settle_nan_compared | garbled.txt | garbled-settle-1 |
| settle_missing_kept_quiet | garbled.txt | garbled-settle-1 |
| settle_judge_nan_met | garbled.txt | garbled-settle-2 |
| settle_judge_garbled_error | garbled.txt | garbled-settle-2 |
| reduction_nan | garbled.txt | garbled-reduction-1 |
| reduction_missing_point | garbled.txt | garbled-reduction-1 |
| reduction_judge_nan | garbled.txt | garbled-reduction-2 |
| unmet_arity | garbled.txt | garbled-unmet-1 |
| unmet_row_not_table | garbled.txt | garbled-unmet-1 |
| verdicts_unchecked | garbled.txt | garbled-unmet-2 garbled-unmet-3 |
| verdict_word_any | garbled.txt | garbled-unmet-2 garbled-unmet-3 |
| record_empty_ok | garbled.txt | garbled-reduction-2 garbled-settle-2 garbled-unmet-2 garbled-unmet-4 |
| fault_results_unchecked | garbled.txt | garbled-unmet-4 |
| fault_expect_any | garbled.txt | garbled-fault-1 |
| fault_empty_signature | garbled.txt | garbled-fault-1 |
| judged_verdict_trusted | garbled.txt | garbled-fault-2 |
| sim_results_unchecked | garbled.txt | garbled-fault-3 |
| copy_missing_patch | garbled.txt | garbled-fault-4 |
| outcome_garbled_verdict | garbled.txt | garbled-fault-5 |
| layout_record_trusted | garbled.txt | garbled-fault-5 |
| irdrop_minus_inf_met | garbled.txt | garbled-unmet-5 |
| cell_nan_format | garbled.txt | garbled-unmet-5 |
| harness_late_test_uncounted | garbled.txt | garbled-harness-1 |
| suite_jobs_garbled_empty | garbled.txt | garbled-fault-2b |
| supply_tolerance | gates.txt | gate-1 gate-17 gate-4 gate-5 gate-6 |
| current_13mA | gates.txt | gate-4 spec-load-2 table-1 |
| current_second_limit | gates.txt | (file error: holif::spec: row 'current' carries a second limit column 'limit_in_force': the specification has one limit, and it never ch) |
| slow_cap_bcs | gates.txt | corners-2 table-2 |
| fast_wcs_hot | gates.txt | corners-2 table-2 |
| iip3_max_m10 | gates.txt | datasheet-5 datasheet-6 gate-17 gate-4 rows-1 spec-load-2 table-1 |
| irr2_25_reason | gates.txt | (file error: holif::spec: row 'irr2' carries a revision reason: a limit never changes) |
| iref_twice | gates.txt | gate-12 gate-12a gate-12b |
| floor_margin_5 | gates.txt | gate-10 |
| hand_tol_2p5 | gates.txt | gate-11 |
| yield_strict | gates.txt | gate-7 gate-8 |
| op_current_6pct | gates.txt | flow-op-1 |
| no_refill | gates.txt | runner-8 |
| no_bound_check | gates.txt | runner-11 |
| no_bound_read | gates.txt | runner-10 |
| no_pid_seed | gates.txt | runner-12 |
| unmet_fault_slipped_met | gates.txt | unmet-6b |
| unmet_pass_ok | gates.txt | unmet-5 |
| im3_slope_wide | gates.txt | gate-13 rows-2 |
| fund_slope_wide | gates.txt | gate-13 |
| gain_vs_available | gates.txt | gate-12a |
| gain_better_output | gates.txt | gate-12a |
| irr_better_output | gates.txt | gate-12b |
| no_lowpass | gates.txt | bench-10 bench-11 bench-12 bench-12a bench-12b bench-15a bench-17 bench-18 bench-19 bench-20 bench-4 bench-9 bench-9a |
| floor_reach_15 | gates.txt | gate-15 |
| iip3_on_pins | gates.txt | datasheet-6 gate-14 gate-14a gate-14b gate-17 rows-1 |
| p1db_sign | gates.txt | gate-16 gate-16a gate-16b |
| iq_unsigned | gates.txt | gate-22 |
| iq_sequence_least | gates.txt | gate-20 gate-21 |
| rows_need_tone | gates.txt | gate-17 rows-1 rows-2 rows-4 |
| irem_worst_min | layout.txt | flowgates-irem-1 |
| irem_em_last_corner | layout.txt | flowgates-irem-1 |
| irem_cell_min | layout.txt | flowgates-irem-1 flowgates-irem-2 flowgates-irem-3 flowgates-irem-7 flowgates-summary-1 flowgates-summary-2 |
| irem_em_least | layout.txt | flowgates-irem-1 flowgates-irem-2 |
| irem_nan_accepted | layout.txt | flowgates-irem-5 |
| irem_terminal_skipped | layout.txt | flowgates-irem-5 |
| irem_no_supply_ok | layout.txt | flowgates-irem-5 |
| tcl_irem_worst_min | layout.txt | flowgates-irem-1 flowgates-irem-7 flowgates-summary-1 flowgates-summary-2 |
| irem_over_cell_unnamed | layout.txt | flowgates-irem-3 flowgates-irem-7 flowgates-summary-2 |
| irem_over_em_unnamed | layout.txt | flowgates-irem-4 flowgates-summary-2 |
| irem_corner_missing_skipped | layout.txt | flowgates-irem-6 flowgates-summary-3 |
| finite_accepts_nan | layout.txt | flowgates-irem-6 flowgates-rcx-1 |
| summary_rounded | layout.txt | flowgates-irem-7 |
| datasheet_judges_rounded | layout.txt | flowgates-irem-7 |
| mdrc_unparsed_zero | layout.txt | flowgates-mdrc-2 |
| mdrc_rule_unnamed | layout.txt | flowgates-mdrc-1 flowgates-mdrc-3 |
| mdrc_rules_ignored | layout.txt | flowgates-mdrc-3 |
| lyrdb_rule_dropped | layout.txt | flowgates-kdrc-1 flowgates-summary-2 |
| lyrdb_empty_zero | layout.txt | flowgates-kdrc-2 flowgates-summary-3 |
| lyrdb_no_items_zero | layout.txt | flowgates-kdrc-2 |
| lyrdb_truncated_read | layout.txt | flowgates-kdrc-2 |
| netgen_final_missing_pass | layout.txt | flowgates-netgen-3 |
| netgen_pin_unnamed | layout.txt | flowgates-netgen-1 |
| netgen_pins_ignored | layout.txt | flowgates-netgen-1 |
| netgen_no_pin_table_ok | layout.txt | flowgates-netgen-3 |
| netgen_property_unnamed | layout.txt | flowgates-netgen-2 |
| klvs_no_verdict_pass | layout.txt | flowgates-klvs-3 |
| klvs_lvsdb_unread_ok | layout.txt | flowgates-klvs-3 |
| klvs_net_unnamed | layout.txt | flowgates-klvs-1 flowgates-klvs-2 |
| klvs_log_entries_ignored | layout.txt | flowgates-klvs-2 |
| lvsdb_empty_xref_ok | layout.txt | flowgates-klvs-3 |
| gdspost_count_unparsed_zero | layout.txt | flowgates-gdspost-1 |
| gdspost_no_subckt_ok | layout.txt | flowgates-gdspost-1 |
| soft_missing_pass | layout.txt | flowgates-soft-2 |
| soft_net_unnamed | layout.txt | flowgates-soft-1 flowgates-summary-2 |
| soft_entry_unchecked | layout.txt | flowgates-soft-2 |
| rcx_key_missing_ok | layout.txt | flowgates-rcx-1 flowgates-soft-2 flowgates-summary-3 |
| pex_no_ends_ok | layout.txt | flowgates-pex-1 |
| pex_nan_ok | layout.txt | flowgates-pex-1 |
| summary_kdrc_unread_ok | layout.txt | flowgates-summary-3 |
| summary_soft_missing_ok | layout.txt | flowgates-summary-3 |
| summary_step_unrun_pass | layout.txt | flowgates-summary-3 |
| summary_irem_step_ignored | layout.txt | flowgates-summary-3 |
| summary_unmet_dropped | layout.txt | flowgates-summary-2 |
| ds_worst_min_max | worst.txt | datasheet-1 datasheet-2 one-1 one-11 one-4 one-4b one-7 verdict-1 worst-1 worst-14 worst-16 worst-4 worst-9 |
| ds_worst_max_min | worst.txt | one-1 one-10 one-11 verdict-1 worst-1 worst-11 worst-14 worst-6 |
| ds_worst_eq_least | worst.txt | gate-22 one-2 worst-1 worst-1b |
| ds_worst_eq_magnitude | worst.txt | one-2 worst-1b |
| ds_range_swapped | worst.txt | gate-5 gate-6 one-3 worst-1 worst-15 |
| ds_printed_swapped | worst.txt | worst-3 |
| pick_min_max | worst.txt | one-16b one-4 one-4b one-7 worst-10 worst-18 worst-2 worst-25 worst-4 worst-9 |
| pick_max_min | worst.txt | one-10 one-17 one-6 worst-11 worst-19 worst-2 worst-25 worst-6 worst-8 |
| pick_abs_least | worst.txt | worst-2 worst-25 worst-28 worst-29 |
| band_select_greatest | worst.txt | one-4 one-4b one-6 worst-7 |
| iq_gain_err_least | worst.txt | worst-6 |
| iip3_bands_greatest | worst.txt | one-7 worst-9 |
| p1db_bands_greatest | worst.txt | worst-10 |
| p1db_bounds_ignored | worst.txt | worst-10 |
| nf_bands_least | worst.txt | one-10 worst-11 |
| current_least | worst.txt | worst-12 |
| mc_sample_greatest | worst.txt | one-16 one-16b worst-17 worst-18 |
| mc_worst_greatest | worst.txt | worst-18 |
| mc_worst_seed_greatest | worst.txt | one-16b worst-18 |
| iip3_outputs_greatest | worst.txt | gate-14b |
| p1db_outputs_greatest | worst.txt | gate-16b |
| hand_worst_least | worst.txt | one-17 worst-19 |
| hand_comparable_greatest | worst.txt | hand-comparable-1 worst-20 |
| post_floors_greatest | worst.txt | worst-21 |
| bias_band_swapped | worst.txt | worst-23 |
| bias_supply_greatest | worst.txt | worst-24 |
| matched_spread_least | worst.txt | worst-26 |
| report_least_greatest | worst.txt | worst-27 |
| rng_swapped | worst.txt | worst-22 |
| name_failing_columns | worst.txt | one-1 one-10 one-11 one-16b one-2 one-4 one-4b one-5 one-6 one-7 worst-16 |
| name_where_in_fails | worst.txt | one-10 one-4 one-4b one-5 one-6 one-7 |
| name_range_low_end | worst.txt | gate-6 one-3 |
| name_range_high_end | worst.txt | one-3 |
| name_missing_columns | worst.txt | one-8 one-9 |
| name_supply_rows | worst.txt | one-3 |
| name_gain_point | worst.txt | one-4 one-4b worst-4 |
| name_irr_point | worst.txt | one-4 one-4b one-5 worst-5 worst-5b |
| name_output_dropped | worst.txt | one-4 one-4b one-5 worst-4 worst-5 worst-5b |
| name_output_swapped | worst.txt | one-4 one-4b worst-4 |
| name_rejected_slope | worst.txt | one-8 |
| name_bias_branch | worst.txt | one-12 one-13b |
| name_im3_column | worst.txt | one-15 |
| name_mc_seed | worst.txt | one-16 one-16b |
| name_unlisted_cell | worst.txt | one-14 unmet-11 unmet-3 |
| ignore_last_column | worst.txt | datasheet-1 datasheet-2 datasheet-3 datasheet-4 gate-22 one-1 one-10 one-11 one-16b one-4 one-4b one-5 one-6 one-7 verdict-1 worst-16 |
| ignore_last_row_at_supply | worst.txt | gate-5 one-3 |
| ignore_high_band_tone | worst.txt | gate-22 one-4 one-4b worst-4 worst-6 |
| ignore_high_band_iip3 | worst.txt | one-7 one-8 worst-9 |
| ignore_last_mc_sample | worst.txt | one-16 |
| name_sequence_point | worst.txt | one-6 worst-8 |
| ignore_high_band_sequence | worst.txt | gate-20 gate-21 one-6 worst-8 |
| irr_worst_greatest | worst.txt | one-4 one-4b one-5 worst-5 worst-5b |
| irr_worst_band_skipped | worst.txt | worst-5b |
| settle_worst_least | worst.txt | worst-28 |
| reduction_worst_least | worst.txt | worst-29 |
| ignore_last_bias_branch | worst.txt | one-12 (rerun after its pattern followed bias.tcl's merged loop) |
| hand_model_tolerance_ignored | gates.txt | unmet-13 unmet-8 (run alone afterwards on the commit that added the hand model's judge, 2026-12-17) |
