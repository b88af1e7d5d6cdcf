# The specification's deliverables as data: one entry for each row, cell, view, bench and fault it
# asks for, in our own short words. This file is the ledger of how far the product is from it.
#
# Entry: id, group (one of `groups`), what (one line), evidence. While an entry is not built its
# evidence is empty and `odemux unmet` prints it on the one list. Once it is built, its evidence
# holds `tests` (pytest node ids that show it, at least one) and `files` (committed files that show
# it). `odemux unmet --check` fails when a test is not collected by pytest or a file is not tracked.
#
# A row entry also holds the specification's own figure and the spec rows (spec/odemux.yaml) that carry it:
# each named row must have exactly that direction, limit, unit and kind, or the spec does not load.
# direction `within` is a nominal value with a tolerance in percent on both sides: two spec rows,
# one ">=" value x (1 - percent/100) and one "<=" value x (1 + percent/100). A limit never changes.
groups:
  rows: the specification's table of figures
  release1: "release 1: one channel at schematic level, its benches, corners and Monte Carlo"
  release2: "release 2: the channel laid out whole, signed off and extracted, with its views"
  release3: "release 3: four channels and the blocks around them"
  faults: planted faults that the gates must catch
  ci: what CI proves
  options: options of the next phase

entries:
  # ---- rows --------------------------------------------------------------------------------
  - id: row.ota_dc_gain
    group: rows
    what: OTA open-loop DC gain
    figure: {direction: ">=", value: 55, unit: dB, kind: binding}
    spec_rows: [ota.dc_gain]
    evidence:
      tests:
        - tests/test_ota_sim.py::test_every_row_met_at_every_corner_and_in_the_monte_carlo
        - tests/test_ota_sim.py::test_each_figure_agrees_with_an_independent_bench
        - tests/test_ota_cell.py::test_just_past_each_limit
      files: [docs/datasheets/ota.md]
  - id: row.ota_gbw
    group: rows
    what: OTA gain-bandwidth product
    figure: {direction: ">=", value: 5, unit: MHz, kind: binding}
    spec_rows: [ota.gbw]
    evidence:
      tests:
        - tests/test_ota_sim.py::test_every_row_met_at_every_corner_and_in_the_monte_carlo
        - tests/test_ota_sim.py::test_each_figure_agrees_with_an_independent_bench
        - tests/test_ota_cell.py::test_just_past_each_limit
      files: [docs/datasheets/ota.md]
  - id: row.ota_phase_margin
    group: rows
    what: OTA phase margin
    figure: {direction: ">=", value: 55, unit: deg, kind: binding}
    spec_rows: [ota.phase_margin]
    evidence:
      tests:
        - tests/test_ota_sim.py::test_every_row_met_at_every_corner_and_in_the_monte_carlo
        - tests/test_ota_sim.py::test_each_figure_agrees_with_an_independent_bench
        - tests/test_ota_cell.py::test_just_past_each_limit
      files: [docs/datasheets/ota.md]
  - id: row.closed_loop_gain
    group: rows
    what: the channel's closed-loop gain -R2/R1, 5 V/V within 3 % on both sides
    figure: {direction: within, value: 5, percent: 3, unit: V/V, kind: binding}
    spec_rows: [channel.gain_low, channel.gain_high]
    evidence:
      tests:
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
        - tests/test_channel_sim.py::test_each_figure_agrees_with_an_independent_bench
        - tests/test_channel_cell.py::test_just_past_each_limit
      files: [docs/datasheets/channel.md]
  - id: row.input_offset
    group: rows
    what: input offset, 3 sigma over the fixed-seed Monte Carlo (the OTA's and the channel's)
    figure: {direction: "<=", value: 6, unit: mV, kind: binding}
    spec_rows: [ota.offset_3sigma, channel.offset_3sigma]
    evidence:
      tests:
        - tests/test_ota_sim.py::test_every_row_met_at_every_corner_and_in_the_monte_carlo
        - tests/test_channel_sim.py::test_offset_against_the_otas_and_the_resistors
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
      files: [docs/datasheets/ota.md, docs/datasheets/channel.md]
  - id: row.phase_recovery
    group: rows
    what: each recovered channel's phase within 5 deg of the 30 deg progression
    figure: {direction: "<=", value: 5, unit: deg, kind: binding}
    spec_rows: [channel.phase_error]
    evidence:
      tests:
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
        - tests/test_channel_cell.py::test_phase_errors_see_the_progression_and_its_sign
      files: [docs/datasheets/channel.md]
  - id: row.crosstalk
    group: rows
    what: off-channel crosstalk (stretch)
    figure: {direction: "<=", value: -40, unit: dB, kind: stretch}
    spec_rows: [channel.crosstalk]
    evidence:
      tests:
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
        - tests/test_channel_cell.py::test_crosstalk_check_reads_the_floor_far_below_the_limit
      files: [docs/datasheets/channel.md]
  - id: row.supply_current
    group: rows
    what: supply current per channel (stretch)
    figure: {direction: "<=", value: 1, unit: mA, kind: stretch}
    spec_rows: [channel.supply_current]
    evidence:
      tests:
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
        - tests/test_channel_sim.py::test_each_figure_agrees_with_an_independent_bench
      files: [docs/datasheets/channel.md]

  # ---- release 1 ---------------------------------------------------------------------------
  - id: r1.switch
    group: release1
    what: the input switch (series NMOS, complementary-driven shunts) sized from rds = 1/(KP W/L |Vgs - Vth|), signed off
    evidence:
      tests:
        - tests/test_switch_sim.py::test_hand_ron_tracks_simulation
        - tests/test_signoff.py::test_every_row_met_at_every_short_corner_and_view
      files: [docs/datasheets/switch.md, views/switch/odemux_switch.spice]
  - id: r1.ota
    group: release1
    what: the two-stage Miller OTA sized by hand analysis in code
    evidence:
      tests:
        - tests/test_ota_sim.py::test_hand_analysis_against_simulation
        - tests/test_ota_cell.py::test_netlist_has_kit_devices_only_with_mismatch_enabled
      files: [src/odemux/cells/ota/sizing.py, views/ota/odemux_ota.spice]
  - id: r1.channel
    group: release1
    what: one channel at schematic level, the OTA as an rppd difference amplifier (50k / 10k) into 10 kOhm || 10 pF at 1.65 V
    evidence:
      tests:
        - tests/test_channel_cell.py::test_netlist_is_the_difference_amplifier_of_kit_devices
        - tests/test_channel_sim.py::test_hand_analysis_against_simulation
      files: [views/channel/odemux_channel.spice, docs/milestone-1.md]
  - id: r1.loop_gain_probe
    group: release1
    what: loop gain by a probe (the OTA in unity gain, the channel's own loop)
    evidence:
      tests:
        - tests/test_ota_cell.py::test_loop_crossing_of_a_known_two_pole_loop
        - tests/test_ota_sim.py::test_each_figure_agrees_with_an_independent_bench
        - tests/test_channel_sim.py::test_each_figure_agrees_with_an_independent_bench
      files: [src/odemux/benches/ota/probe.cir, src/odemux/benches/channel/probe.cir]
  - id: r1.ac_gain
    group: release1
    what: AC gain (the OTA open loop, the channel closed loop)
    evidence:
      tests:
        - tests/test_ota_sim.py::test_each_figure_agrees_with_an_independent_bench
        - tests/test_channel_sim.py::test_each_figure_agrees_with_an_independent_bench
      files: [src/odemux/benches/ota/ol_ac.cir, src/odemux/benches/channel/on_ac.cir]
  - id: r1.psrr
    group: release1
    what: PSRR from each supply
    evidence:
      tests:
        - tests/test_ota_sim.py::test_each_figure_agrees_with_an_independent_bench
      files: [src/odemux/benches/ota/psrr.cir, src/odemux/benches/ota/psrr_ol.cir]
  - id: r1.switch_ron
    group: release1
    what: the switch's on-resistance
    evidence:
      tests:
        - tests/test_signoff.py::test_row_figure_is_the_worst_case
        - tests/test_cases.py::test_ron_stimulus_matches_spec_conditions
      files: [src/odemux/benches/switch/ron_dc.cir, src/odemux/benches/switch/ron_ac.cir]
  - id: r1.off_isolation
    group: release1
    what: the switch's off-isolation
    evidence:
      tests:
        - tests/test_signoff.py::test_crosschecks_agree
        - tests/test_cases.py::test_isolation_stimulus_matches_spec_conditions
      files: [src/odemux/benches/switch/iso_ac.cir, src/odemux/benches/switch/iso_tran.cir]
  - id: r1.monte_carlo
    group: release1
    what: the 40-run fixed-seed Monte Carlo
    evidence:
      tests:
        - tests/test_ota_sim.py::test_monte_carlo_repeats_run_by_run_whatever_the_count
        - tests/test_channel_sim.py::test_monte_carlo_repeats_run_by_run_whatever_the_count
        - tests/test_ledger.py::test_the_code_runs_the_specs_monte_carlo
      files: [spec/odemux.yaml]
  - id: r1.corners
    group: release1
    what: corners cornerMOShv x cornerRES at 3.0 / 3.3 / 3.6 V and -40 / 27 / 125 C
    evidence:
      tests:
        - tests/test_corners.py::test_full_corner_set_meets_spec
        - tests/test_ota_sim.py::test_every_row_met_at_every_corner_and_in_the_monte_carlo
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
      files: [spec/odemux.yaml]

  # ---- release 2 ---------------------------------------------------------------------------
  - id: r2.channel_layout
    group: release2
    what: the channel laid out whole (the signed-off switch and OTA, matched rppd arrays)
    evidence:
      tests:
        - tests/test_channel_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_resistor_arrays.py::test_the_drawn_arrangement_passes_every_check
      files: [src/odemux/cells/channel/layout_klayout.py, docs/datasheets/channel.md]
  - id: r2.ota_cross_quad
    group: release2
    what: the OTA's input pair as a 2 x 2 cross-quad with dummies
    evidence:
      tests:
        - tests/test_ota_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_layout_matching.py::test_right_cross_quad_passes_every_check
      files: [src/odemux/cells/ota/layout_klayout.py, docs/datasheets/ota.md]
  - id: r2.ota_guard_ring
    group: release2
    what: an n-well guard ring around the OTA's input pair
    evidence:
      tests:
        - tests/test_ota_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_layout_matching.py::test_check_layout_command_on_a_closed_ring_and_a_ring_gap[closed-0]
      files: [src/odemux/cells/ota/layout_klayout.py, docs/datasheets/ota.md]
  - id: r2.layout_check
    group: release2
    what: the generator's own layout check of the cross-quad and the guard ring, read from the GDS
    evidence:
      tests:
        - tests/test_layout_matching.py::test_check_layout_command_on_and_just_past_the_centroid_tolerance[20-1]
        - tests/test_layout_matching.py::test_check_layout_command_on_a_closed_ring_and_a_ring_gap[gap-1]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-side_by_side]
      files: [src/odemux/signoff/matching.py]
  - id: r2.drc.switch
    group: release2
    what: "the switch: the kit's KLayout DRC, full deck (density off on a block), zero errors"
    evidence:
      tests:
        - tests/test_signoff.py::test_drc_clean_and_lvs_match
        - tests/test_layout.py::test_drc_clean
      files: [docs/datasheets/switch.md]
  - id: r2.drc.ota
    group: release2
    what: "the OTA: the kit's KLayout DRC, zero errors"
    evidence:
      tests:
        - tests/test_ota_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-spacing]
      files: [docs/datasheets/ota.md]
  - id: r2.drc.channel
    group: release2
    what: "the channel: the kit's KLayout DRC, zero errors (density only on a finished tile)"
    evidence:
      tests:
        - tests/test_channel_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-spacing]
        - tests/test_damage.py::test_the_second_engines_agree_with_the_kit_deck_on_each_copy[channel]
      files: [docs/datasheets/channel.md]
  - id: r2.lvs.switch
    group: release2
    what: "the switch: the kit's KLayout LVS matches the CDL with pins and device sizes"
    evidence:
      tests:
        - tests/test_signoff.py::test_drc_clean_and_lvs_match
        - tests/test_layout.py::test_lvs_match
      files: [views/switch/odemux_switch.cdl]
  - id: r2.lvs.ota
    group: release2
    what: "the OTA: the kit's KLayout LVS matches with pins and device sizes (rppd and cmim included)"
    evidence:
      tests:
        - tests/test_ota_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-missized]
      files: [views/ota/odemux_ota.cdl]
  - id: r2.lvs.channel
    group: release2
    what: "the channel: the kit's KLayout LVS matches with pins and device sizes"
    evidence:
      tests:
        - tests/test_channel_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-r2_half_length]
        - tests/test_damage.py::test_the_second_engines_agree_with_the_kit_deck_on_each_copy[channel]
      files: [views/channel/odemux_channel.cdl]
  - id: r2.extraction.switch
    group: release2
    what: "the switch: Magic RC extraction per back-end corner, every row re-simulated on it"
    evidence:
      tests:
        - tests/test_signoff.py::test_extraction_is_paired_and_real
        - tests/test_signoff.py::test_every_row_met_at_every_short_corner_and_view
      files: [docs/datasheets/switch.md]
  - id: r2.extraction.ota
    group: release2
    what: "the OTA: Magic RC extraction, every row and the Monte Carlo re-simulated on it"
    evidence:
      tests:
        - tests/test_ota_sim.py::test_every_row_met_at_every_corner_and_in_the_monte_carlo
        - tests/test_ota_sim.py::test_extraction_is_paired_and_every_device_draws_mismatch
        - tests/test_ota_sim.py::test_extracted_monte_carlo_draws_like_the_schematic
        - tests/test_ota_sim.py::test_the_miller_cap_extracts_once
      files: [docs/datasheets/ota.md]
  - id: r2.extraction.channel
    group: release2
    what: "the channel: Magic RC extraction, every row, the four-slot bench and the Monte Carlo re-simulated on it"
    evidence:
      tests:
        - tests/test_channel_sim.py::test_every_row_met_where_the_issue_runs_it
        - tests/test_channel_sim.py::test_the_extracted_netlists_hold_every_device_drawing_mismatch
        - tests/test_channel_sim.py::test_the_extracted_monte_carlo_draws_like_the_schematic
        - tests/test_channel_sim.py::test_the_lumped_variant_keeps_the_devices_and_the_capacitance
      files: [docs/datasheets/channel.md]
  - id: r2.lef.switch
    group: release2
    what: "the switch: LEF by Magic"
    evidence:
      tests:
        - tests/test_magic.py::test_lef_has_size_and_pins
        - tests/test_signoff.py::test_committed_datasheet_and_views_are_current
      files: [views/switch/odemux_switch.lef]
  - id: r2.lef.ota
    group: release2
    what: "the OTA: LEF by Magic"
    evidence:
      tests:
        - tests/test_ota_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_ota_sim.py::test_committed_datasheet_plot_and_views_are_current
      files: [views/ota/odemux_ota.lef]
  - id: r2.lef.channel
    group: release2
    what: "the channel: LEF by Magic"
    evidence:
      tests:
        - tests/test_channel_sim.py::test_layout_gates_pass_and_the_report_holds_the_signoff_keys
        - tests/test_channel_sim.py::test_committed_datasheet_plot_and_views_are_current
      files: [views/channel/odemux_channel.lef]
  - id: r2.symbol
    group: release2
    what: the channel's schematic symbol
  - id: r2.verilog_a
    group: release2
    what: the channel's Verilog-A model, compiled with OpenVAF
  - id: r2.datasheet
    group: release2
    what: the signed-off channel's datasheet with its extracted figures
    evidence:
      tests:
        - tests/test_channel_sim.py::test_committed_datasheet_plot_and_views_are_current
      files: [docs/datasheets/channel.md, docs/datasheets/channel_layout.png]

  # ---- release 3 ---------------------------------------------------------------------------
  - id: r3.four_channels
    group: release3
    what: four channels as one block
  - id: r3.bias_reference
    group: release3
    what: the bias reference
  - id: r3.controller
    group: release3
    what: the one-hot ring-counter controller from sg13g2_stdcell
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_every_row_met_at_every_level
        - tests/test_controller_signoff.py::test_the_layout_gates_pass_on_the_routed_block
        - tests/test_controller_signoff.py::test_each_level_agrees_with_the_one_before
        - tests/test_controller_signoff.py::test_the_committed_views_are_what_the_signoff_writes
        - tests/test_controller_eight.py::test_eight_slots_walk_in_order_at_every_level
        - tests/test_controller_cell.py::test_the_rtl_walks_the_slots_in_order_after_reset[8]
      files: [docs/datasheets/controller.md, views/controller/odemux_controller.v, views/controller/odemux_controller.routed.v, views/controller/odemux_controller.cdl, views/controller/odemux_controller.lef]
  - id: r3.non_overlapping_drives
    group: release3
    what: non-overlapping complementary switch drives from the controller
  - id: r3.reconstruction_filter
    group: release3
    what: a gm-C reconstruction low-pass per channel, cutoff between B and fs - B
  - id: r3.fs_sizing
    group: release3
    what: fs sized from fs >= B x N with N = 4 (the spec's multiplex point)
    evidence:
      tests:
        - tests/test_channel_cell.py::test_bad_multiplex_point_is_a_spec_error
        - tests/test_channel_cell.py::test_multiplex_point_just_inside_its_limits
        - tests/test_ledger.py::test_the_multiplex_point_holds_fs_at_least_b_times_n
      files: [spec/odemux.yaml]
  - id: r3.top_level_bench
    group: release3
    what: the top-level bench (four tones at a 30 deg progression multiplexed, demultiplexed, filtered, each channel's phase fitted)
  - id: r3.verilog_a_vs_transistor
    group: release3
    what: the Verilog-A view against the transistor view on the same stimulus

  # ---- faults ------------------------------------------------------------------------------
  - id: fault.miller_cap_quarter
    group: faults
    what: the Miller cap at a quarter of its area fails the phase-margin row
    evidence:
      tests:
        - tests/test_ota_sim.py::test_quarter_miller_cap_fails_phase_margin
        - tests/test_ota_sim.py::test_quarter_miller_cap_fails_phase_margin_on_the_extracted_view
  - id: fault.r2_half
    group: faults
    what: R2 at half its length fails the gain row
    evidence:
      tests: [tests/test_channel_sim.py::test_half_length_r2_fails_the_gain_row]
  - id: fault.ring_counter_reversed
    group: faults
    what: the ring counter's slot order reversed flips the phase progression's sign and fails the phase row
    evidence:
      tests:
        - tests/test_controller_reversed.py::test_the_order_row_fails_at_every_level_and_only_it
        - tests/test_controller_reversed.py::test_the_channel_driven_by_the_reversed_controller_fails_the_phase_row
        - tests/test_controller_cell.py::test_the_slot_order_reversed_in_the_rtl_fails_the_order_row_alone[4]
      files: [tests/test_controller_reversed.py]
  - id: fault.cross_quad_swap
    group: faults
    what: the cross-quad's gate wiring swapped in the GDS fails LVS
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-cross_quad_swap]
        - tests/test_damage.py::test_the_swapped_cross_quad_fails_lvs_and_the_side_by_side_pair_only_the_check
      files: [tests/test_damage.py]
  - id: fault.guard_ring_gap
    group: faults
    what: a guard-ring segment removed fails the layout check
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-ring_gap]
        - tests/test_damage.py::test_the_guard_ring_gap_is_seen_by_the_layout_check_alone
      files: [tests/damage.py]
  - id: fault.switch.missized
    group: faults
    what: "the switch: a key device mis-sized fails (a copy drawn 0.1 um per finger narrower, at LVS through odemux verify; the Ron row; LVS on a 5 nm width change)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-missized]
        - tests/test_switch_sim.py::test_quarter_width_series_switch_fails_ron
        - tests/test_layout_lvs.py::test_cdl_width_change_fails_lvs
      files: [tests/damage.py]
  - id: fault.switch.short
    group: faults
    what: "the switch: a net shorted fails LVS (a bridge on a copy of the GDS, through odemux verify)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-short]
        - tests/test_layout_lvs.py::test_short_fails_lvs
      files: [tests/damage.py]
  - id: fault.switch.open
    group: faults
    what: "the switch: a net opened fails LVS (a Via1 column cut on a copy of the GDS, through odemux verify)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-open]
        - tests/test_layout_lvs.py::test_open_fails_lvs
      files: [tests/damage.py]
  - id: fault.switch.spacing
    group: faults
    what: "the switch: a spacing cut 5 nm under its rule fails DRC (a box on a copy of the GDS, through odemux verify; on the rule it passes)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-spacing]
        - tests/test_layout_drc.py::test_drc_just_past_and_on_the_rule
      files: [tests/damage.py]
  - id: fault.ota.missized
    group: faults
    what: "the OTA: a key device mis-sized fails (a copy with the input pair drawn 0.1 um per finger narrower, at LVS through odemux verify)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-missized]
        - tests/test_damage.py::test_lvs_names_what_was_broken[ota]
      files: [tests/damage.py]
  - id: fault.ota.short
    group: faults
    what: "the OTA: a net shorted fails LVS (out bridged to vss on a copy of the GDS, through odemux verify)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-short]
        - tests/test_damage.py::test_lvs_names_what_was_broken[ota]
      files: [tests/damage.py]
  - id: fault.ota.open
    group: faults
    what: "the OTA: a net opened fails LVS (the via under the ibias pin removed on a copy of the GDS, through odemux verify)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-open]
        - tests/test_damage.py::test_lvs_names_what_was_broken[ota]
      files: [tests/damage.py]
  - id: fault.ota.spacing
    group: faults
    what: "the OTA: a spacing cut 5 nm under its rule fails DRC (a box on a copy of the GDS, through odemux verify)"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-spacing]
        - tests/test_damage.py::test_the_spacing_damage_sits_just_under_the_rule
      files: [tests/damage.py]
  - id: fault.switch.lvs_size
    group: faults
    what: "the switch, LVS alone: one MOS W and one MOS L 5 nm past the drawn value on a copy of the CDL fail; the tolerance as data, 1.1 of it fails and 0.9 of it passes"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-w_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-l_grid]
        - tests/test_damage.py::test_lvs_tolerance_is_the_data_s[switch]
        - tests/test_damage.py::test_lvs_names_what_was_broken[switch]
      files: [src/odemux/signoff/klayout.py]
  - id: fault.switch.port_swap
    group: faults
    what: "the switch, LVS alone: two ports swapped in the .SUBCKT line of a copy of the CDL (inp/inn, and outp with vss) fail"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-swap_inputs]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[switch-swap_output_supply]
        - tests/test_damage.py::test_a_swapped_header_fails_only_as_the_parent_sees_it[switch]
      files: [src/odemux/signoff/klayout.py]
  - id: fault.ota.lvs_size
    group: faults
    what: "the OTA, LVS alone: one MOS W, one MOS L, the rppd's l and the cmim's w 5 nm past the drawn value on a copy of the CDL fail; the tolerance as data, 1.1 of it fails and 0.9 of it passes"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-w_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-l_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-rppd_l_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-cmim_w_grid]
        - tests/test_damage.py::test_lvs_tolerance_is_the_data_s[ota]
      files: [src/odemux/signoff/klayout.py]
  - id: fault.ota.port_swap
    group: faults
    what: "the OTA, LVS alone: two ports swapped in the .SUBCKT line of a copy of the CDL (inp/inn, and out with vss) fail"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-swap_inputs]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[ota-swap_output_supply]
        - tests/test_damage.py::test_a_swapped_header_fails_only_as_the_parent_sees_it[ota]
      files: [src/odemux/signoff/klayout.py]
  - id: fault.switch.metal_sheet
    group: faults
    what: "the switch: a Metal1 sheet over the whole cell (every pin shorted) ends odemux signoff --gds with exit 1 at LVS"
    evidence:
      tests:
        - tests/test_damage.py::test_a_metal_sheet_over_the_cell_ends_signoff_at_lvs[switch]
  - id: fault.ota.metal_sheet
    group: faults
    what: "the OTA: a Metal1 sheet over the whole cell (every pin shorted) ends odemux signoff --gds with exit 1 at LVS"
    evidence:
      tests:
        - tests/test_damage.py::test_a_metal_sheet_over_the_cell_ends_signoff_at_lvs[ota]
  - id: fault.channel.lvs_size
    group: faults
    what: "the channel, LVS alone: one MOS W and one MOS L (and an rppd, a cmim) just past the LVS tolerance on a copy of the CDL fail"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-w_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-l_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-rppd_l_grid]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-cmim_w_grid]
        - tests/test_damage.py::test_lvs_tolerance_is_the_data_s[channel]
      files: [tests/test_damage.py]
  - id: fault.channel.port_swap
    group: faults
    what: "the channel, LVS alone: two ports swapped in the .SUBCKT line of a copy of the CDL fail"
    evidence:
      tests:
        - tests/test_damage.py::test_a_swapped_header_fails_only_as_the_parent_sees_it[channel]
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-swap_inputs]
      files: [tests/test_damage.py]
  - id: fault.controller.lvs_size
    group: faults
    what: "the controller, LVS alone: one transistor's W or L just past the LVS tolerance on a copy of the CDL fails"
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_a_master_transistor_just_past_the_tolerance_fails_lvs_alone
        - tests/test_controller_signoff.py::test_the_pristine_copy_passes_with_a_master_just_inside_the_tolerance
      files: [tests/test_controller_signoff.py]
  - id: fault.controller.port_swap
    group: faults
    what: "the controller, LVS alone: two ports swapped in the .SUBCKT line of a copy of the CDL fail"
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_a_cdl_fault_fails_lvs_alone[ports_swapped]
      files: [tests/test_controller_signoff.py]
  - id: fault.channel.missized
    group: faults
    what: "the channel: a key device mis-sized fails"
    evidence:
      tests:
        - tests/test_damage.py::test_r2_at_half_length_fails_lvs_and_with_lvs_set_aside_the_extracted_gain
        - tests/test_switch_sim.py::test_quarter_width_series_switch_fails_ron
      files: [tests/damage.py]
  - id: fault.channel.short
    group: faults
    what: "the channel: a net shorted fails"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-short_out_vref]
        - tests/test_damage.py::test_the_channel_damage_is_named_where_it_was_done
      files: [tests/damage.py]
  - id: fault.channel.open
    group: faults
    what: "the channel: a net opened fails"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-open_r1]
        - tests/test_damage.py::test_the_channel_damage_is_named_where_it_was_done
      files: [tests/damage.py]
  - id: fault.channel.spacing
    group: faults
    what: "the channel: a spacing cut fails DRC"
    evidence:
      tests:
        - tests/test_damage.py::test_each_damage_is_named_at_its_gate[channel-spacing]
        - tests/test_damage.py::test_the_spacing_damage_sits_just_under_the_rule
      files: [tests/damage.py]
  - id: fault.controller.missized
    group: faults
    what: "the controller: a key cell mis-sized fails"
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_a_cdl_fault_fails_lvs_alone[key_cell_missized]
        - tests/test_controller_signoff.py::test_a_cdl_fault_fails_lvs_alone[flip_flop_removed]
      files: [tests/test_controller_signoff.py]
  - id: fault.controller.short
    group: faults
    what: "the controller: a net shorted fails"
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_two_nets_shorted_in_the_gds_fail_lvs
      files: [tests/damage.py]
  - id: fault.controller.open
    group: faults
    what: "the controller: a net opened fails"
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_a_net_opened_in_the_gds_fails_lvs
      files: [tests/test_controller_signoff.py]
  - id: fault.controller.spacing
    group: faults
    what: "the controller: a spacing cut fails DRC"
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_a_spacing_cut_just_under_its_rule_fails_drc_alone
      files: [tests/damage.py]

  # ---- CI ----------------------------------------------------------------------------------
  - id: ci.limits_and_rc_pairs
    group: ci
    what: the limits the judge applies, the back-end corner pairing, the Monte Carlo and the multiplex point in the code compared with the spec's by a test
    evidence:
      tests:
        - tests/test_ledger.py::test_the_judge_applies_the_files_limits
        - tests/test_ledger.py::test_the_decks_use_the_files_backend_pairing
        - tests/test_signoff.py::test_extraction_is_paired_and_real
      files: [spec/odemux.yaml]
  - id: ci.sdc_and_derates
    group: ci
    what: the controller's SDC and derates compared with the spec's values by a test
    evidence:
      tests:
        - tests/test_controller_cell.py::test_every_number_of_the_sdc_is_the_specs[4]
        - tests/test_controller_cell.py::test_a_just_past_edit_of_each_sdc_number_fails[1-derate_late]
        - tests/test_controller_cell.py::test_the_digital_corners_are_the_kits_liberties_at_their_own_supply_and_temperature
      files: [spec/odemux.yaml, views/controller/odemux_controller.sdc]
  - id: ci.liberty_vs_simulation
    group: ci
    what: each Liberty entry type we write compared with an independent simulation
    evidence:
      tests:
        - tests/test_controller_signoff.py::test_each_view_agrees_with_its_own_benches[slow]
        - tests/test_controller_signoff.py::test_an_entry_at_a_factor_of_two_fails[2.0-sel[2]-cell_rise-slow]
        - tests/test_controller_signoff.py::test_an_arc_with_rise_and_fall_exchanged_fails[sel[0]-slow]
        - tests/test_controller_signoff.py::test_another_corners_view_in_a_corners_place_fails[slow-fast]
        - tests/test_controller_signoff.py::test_recovery_and_removal_exchanged_fail
      files: [views/controller/odemux_controller__slow.lib, src/odemux/cells/controller/liberty_check.py]
  - id: ci.one_list
    group: ci
    what: one list of everything not yet met or built, printed by CI; no release while it holds an entry
    evidence:
      tests:
        - tests/test_ledger.py::test_the_checkout_ledger_is_honest
        - tests/test_ledger.py::test_a_release_while_the_list_holds_an_entry_fails
      files: [spec/ledger.yaml, spec/unmet.yaml, .ci/run]
  - id: ci.within_an_hour
    group: ci
    what: CI on a clean clone ends within 60 minutes on a machine with 2 cores

  # ---- options -----------------------------------------------------------------------------
  - id: option.eight_channels
    group: options
    what: an eight-channel variant
  - id: option.lv_build
    group: options
    what: a 1.2 V build on the sg13_lv devices
  - id: option.npn_biased_input
    group: options
    what: an input biased by npn13G2
