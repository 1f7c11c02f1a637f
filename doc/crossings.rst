Corner crossings
================

Written by ``make crossings`` (crossings/run.py) from simulations of the schematic cells with the divider and the comparator extracted, 2026-12-23. Each block's shortest bench runs at the crossings below, and every row of its block is printed as signoff judged it there, missed rows too. The specification's own corners are not repeated here.

- ``ss_cold_high_supply``: slow devices and passives, 0 C, 1.95 V
- ``ff_hot_low_supply``: fast devices and passives, 70 C, 1.62 V
- ``ss_low_passives``: slow devices with low resistors and capacitors, 0 C, 1.70 V
- ``ff_high_passives``: fast devices with high resistors and capacitors, 70 C, 1.95 V

irotrip_bias, bench ``bias_dc``
-------------------------------

``signoff sim crossings/crossings.toml bias_dc --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/bias_dc -j 2`` exited with 1 (1 for a missed row or a failed run).

::

   bias_dc ss_cold_high_supply: bias_unit_na=8.121, bias_current_na=17.235, bias_open_error_mv=-2.2204e-13, bias_return_ratio=0.32616, bias_unit_min_na=7.4139, bias_unit_max_na=8.121, bias_ok_on_v=1.29, bias_ok_0v7_v=6.2797e-07, bias_ok_1v55_v=1.55
   bias_dc ff_hot_low_supply: bias_unit_na=13.289, bias_current_na=28.407, bias_open_error_mv=-1.1102e-13, bias_return_ratio=0.32795, bias_unit_min_na=12.773, bias_unit_max_na=13.672, bias_ok_on_v=1.04, bias_ok_0v7_v=5.5755e-05, bias_ok_1v55_v=1.55
   bias_dc ss_low_passives: bias_unit_na=10.754, bias_current_na=22.897, bias_open_error_mv=-1.1102e-13, bias_return_ratio=0.3327, bias_unit_min_na=10.11, bias_unit_max_na=11.052, bias_ok_on_v=1.31, bias_ok_0v7_v=6.2797e-07, bias_ok_1v55_v=1.55
   bias_dc ff_high_passives: bias_unit_na=10.059, bias_current_na=21.427, bias_open_error_mv=-2.2204e-13, bias_return_ratio=0.32177, bias_unit_min_na=9.3826, bias_unit_max_na=10.059, bias_ok_on_v=1.01, bias_ok_0v7_v=5.5755e-05, bias_ok_1v55_v=1.55
   row bias_unit, met on the schematic: 8.12102 nA (at least 5, at most 20) at ss_cold_high_supply; 4 values from 8.121 to 13.289
   row bias_current, missed on the schematic: 28.4072 nA (at most 22) at ff_hot_low_supply; 4 values from 17.235 to 28.407, 2 outside
   row bias_return_ratio, met on the schematic: 0.321766 (at least 0, at most 0.8) at ff_high_passives; 4 values from 0.32177 to 0.3327
   row bias_ok_low, met on the schematic: 5.57555e-05 V (at most 0.07) at ff_hot_low_supply; 4 values from 6.2797e-07 to 5.5755e-05
   row bias_ok_high, met on the schematic: 1.55 V (at least 1.4) at ss_cold_high_supply; 4 values from 1.55 to 1.55
   Not a sign-off. Schematic of irotrip_bias, sky130_fd_sc_hd__buf_1; runs in build/crossings/bias_dc/spec

irotrip_por, bench ``por_levels``
---------------------------------

``signoff sim crossings/crossings.toml por_levels --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/por_levels -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   por_levels ss_cold_high_supply: idd=-2.5882e-10, idd_na=0.25882, fall_at=0.05028, rise_at=0.47955, fall_v=0.80384, rise_v=0.85471, hysteresis_mv=50.868, fall_edges=1, rise_edges=1
   por_levels ff_hot_low_supply: idd=-1.9404e-09, idd_na=1.9405, fall_at=0.04246, rise_at=0.48334, fall_v=0.81948, rise_v=0.86227, hysteresis_mv=42.794, fall_edges=1, rise_edges=1
   por_levels ss_low_passives: idd=-2.7448e-11, idd_na=0.027448, fall_at=0.05028, rise_at=0.47801, fall_v=0.80384, rise_v=0.85163, hysteresis_mv=47.788, fall_edges=1, rise_edges=1
   por_levels ff_high_passives: idd=-1.9572e-09, idd_na=1.9572, fall_at=0.04246, rise_at=0.48339, fall_v=0.81948, rise_v=0.86238, hysteresis_mv=42.9, fall_edges=1, rise_edges=1
   row por_fall, met on the schematic: 0.81948 V (at least 0.5, at most 0.85) at ff_hot_low_supply; 4 values from 0.80384 to 0.81948
   row por_rise, met on the schematic: 0.86238 V (at most 0.9) at ff_high_passives; 4 values from 0.85163 to 0.86238
   row por_hysteresis, met on the schematic: 42.794 mV (at least 20) at ff_hot_low_supply; 4 values from 42.794 to 50.868
   row por_fall_edges, met on the schematic: 1 (at least 1, at most 1) at ss_cold_high_supply; 4 values from 1 to 1
   row por_rise_edges, met on the schematic: 1 (at least 1, at most 1) at ss_cold_high_supply; 4 values from 1 to 1
   row por_current, met on the schematic: 1.95721 nA (at most 3) at ff_high_passives; 4 values from 0.027448 to 1.9572
   Not a sign-off. Schematic of irotrip_por, sky130_fd_sc_hd__buf_1; runs in build/crossings/por_levels/spec

irotrip_divider, bench ``divider_dc``
-------------------------------------

``signoff sim crossings/crossings.toml divider_dc --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/divider_dc -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   divider_dc ss_cold_high_supply: tap_error_mv=-0.045703, current_na=1.0321
   divider_dc ff_hot_low_supply: tap_error_mv=-0.013808, current_na=9.3594
   divider_dc ss_low_passives: tap_error_mv=-0.61569, current_na=0.07294
   divider_dc ff_high_passives: tap_error_mv=-0.0011921, current_na=135.62
   divider_dc ss_cold_high_supply temp=70: tap_error_mv=-0.0012609, current_na=81.517
   divider_dc ff_hot_low_supply temp=70: tap_error_mv=-0.013808, current_na=9.3594
   divider_dc ss_low_passives temp=70: tap_error_mv=-0.008115, current_na=10.504
   divider_dc ff_high_passives temp=70: tap_error_mv=-0.0011921, current_na=135.62
   row divider_current, met on the schematic: 135.617 nA (at most 150) at ff_high_passives; 4 values from 0.07294 to 135.62
   row divider_leakage, met on the schematic: -0.0138075 mV (at least -0.33, at most 0.33) at ff_hot_low_supply temp=70; 4 values from -0.013808 to -0.0011921
   Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, irotrip_preset, irotrip_mux, sky130_fd_sc_hd__nand3_1; runs in build/crossings/divider_dc/spec

irotrip_preset, bench ``preset``
--------------------------------

``signoff sim crossings/crossings.toml preset --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/preset -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   preset ss_cold_high_supply: tap_held=0.6502, mid_held=1.3001, supply=1.95, preset_current=-1.5341e-07, tap_error_mv=0.2046, mid_error_mv=0.126, current_na=153.41, tap_before=0.65012, tap_after=0.64991, release_mv=-0.2045
   preset ff_hot_low_supply: tap_held=0.54002, mid_held=1.08, supply=1.62, preset_current=-1.7227e-07, tap_error_mv=0.0182, mid_error_mv=-0.045, current_na=172.27, tap_before=0.54002, tap_after=0.53999, release_mv=-0.0321
   preset ss_low_passives: tap_held=0.56673, mid_held=1.1333, supply=1.7, preset_current=-1.8084e-07, tap_error_mv=0.059333, mid_error_mv=-0.065333, current_na=180.84, tap_before=0.56671, tap_after=0.56651, release_mv=-0.2033
   preset ff_high_passives: tap_held=0.65001, mid_held=1.3, supply=1.95, preset_current=-1.535e-07, tap_error_mv=0.0104, mid_error_mv=0.005, current_na=153.5, tap_before=0.65001, tap_after=0.65, release_mv=-0.0112
   row preset_tap, met on the schematic: 0.2046 mV (at least -1, at most 1) at ss_cold_high_supply; 4 values from 0.0104 to 0.2046
   row preset_mid, met on the schematic: 0.126 mV (at least -2, at most 2) at ss_cold_high_supply; 4 values from -0.065333 to 0.126
   row preset_release, met on the schematic: -0.2045 mV (at least -0.5, at most 0.5) at ss_cold_high_supply; 4 values from -0.2045 to -0.0112
   row preset_current, met on the schematic: 180.842 nA (at most 300) at ss_low_passives; 4 values from 153.41 to 180.84
   Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, irotrip_preset, irotrip_mux, sky130_fd_sc_hd__nand3_1; runs in build/crossings/preset/spec

irotrip_vref, bench ``vref_dc``
-------------------------------

``signoff sim crossings/crossings.toml vref_dc --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/vref_dc -j 2`` exited with 1 (1 for a missed row or a failed run).

::

   vref_dc ss_cold_high_supply temp=27: vref_run_temp_c=27, vref_code0_v=0.49814, vref_mid_v=0.53275, vref_code31_v=0.56587, vref_step_min_mv=2.0874, vref_step_max_mv=2.3725, vref_range_low_mv=34.604, vref_range_high_mv=33.128, vref_nonmonotonic=0, vref_cover_low_mv=39.536, vref_cover_high_mv=23.501, vref_idd_na=5.8412, vref_half_step_mv=1.1315, vref_half_step_ratio=0.53698, vref_line_mv=0.035989, vref_reference_temp_c=27, vref_drift_mv=none, vref_mid_drift_mv=none
   vref_dc ff_hot_low_supply temp=27: vref_run_temp_c=27, vref_code0_v=0.5217, vref_mid_v=0.55691, vref_code31_v=0.58875, vref_step_min_mv=2.0692, vref_step_max_mv=2.4239, vref_range_low_mv=35.205, vref_range_high_mv=31.84, vref_nonmonotonic=0, vref_cover_low_mv=15.873, vref_cover_high_mv=46.52, vref_idd_na=27.242, vref_half_step_mv=1.0401, vref_half_step_ratio=0.50181, vref_line_mv=0.052948, vref_reference_temp_c=27, vref_drift_mv=none, vref_mid_drift_mv=none
   vref_dc ss_low_passives temp=27: vref_run_temp_c=27, vref_code0_v=0.49812, vref_mid_v=0.53272, vref_code31_v=0.56585, vref_step_min_mv=2.0876, vref_step_max_mv=2.3729, vref_range_low_mv=34.602, vref_range_high_mv=33.132, vref_nonmonotonic=0, vref_cover_low_mv=39.558, vref_cover_high_mv=23.48, vref_idd_na=5.8349, vref_half_step_mv=1.1323, vref_half_step_ratio=0.53762, vref_line_mv=0.035989, vref_reference_temp_c=27, vref_drift_mv=none, vref_mid_drift_mv=none
   vref_dc ff_high_passives temp=27: vref_run_temp_c=27, vref_code0_v=0.52174, vref_mid_v=0.55696, vref_code31_v=0.5888, vref_step_min_mv=2.0688, vref_step_max_mv=2.4237, vref_range_low_mv=35.217, vref_range_high_mv=31.837, vref_nonmonotonic=0, vref_cover_low_mv=15.834, vref_cover_high_mv=46.57, vref_idd_na=27.274, vref_half_step_mv=1.0406, vref_half_step_ratio=0.50082, vref_line_mv=0.052948, vref_reference_temp_c=27, vref_drift_mv=none, vref_mid_drift_mv=none
   vref_dc ss_cold_high_supply temp=0: vref_run_temp_c=0, vref_code0_v=0.49676, vref_mid_v=0.53029, vref_code31_v=0.56677, vref_step_min_mv=2.024, vref_step_max_mv=2.8072, vref_range_low_mv=33.532, vref_range_high_mv=36.477, vref_nonmonotonic=0, vref_cover_low_mv=41.098, vref_cover_high_mv=23.963, vref_idd_na=1.0796, vref_half_step_mv=1.2262, vref_half_step_ratio=0.56239, vref_line_mv=0.040227, vref_reference_temp_c=27, vref_drift_mv=3.3488, vref_mid_drift_mv=-2.452
   vref_dc ss_cold_high_supply temp=70: vref_run_temp_c=70, vref_code0_v=0.49613, vref_mid_v=0.53272, vref_code31_v=0.56431, vref_step_min_mv=2.0885, vref_step_max_mv=2.563, vref_range_low_mv=36.597, vref_range_high_mv=31.59, vref_nonmonotonic=0, vref_cover_low_mv=41.31, vref_cover_high_mv=22.168, vref_idd_na=51.897, vref_half_step_mv=1.0243, vref_half_step_ratio=0.48714, vref_line_mv=0.10804, vref_reference_temp_c=27, vref_drift_mv=1.9933, vref_mid_drift_mv=-0.022327
   vref_dc ff_hot_low_supply temp=0: vref_run_temp_c=0, vref_code0_v=0.52161, vref_mid_v=0.55515, vref_code31_v=0.58745, vref_step_min_mv=2.0194, vref_step_max_mv=2.3333, vref_range_low_mv=33.548, vref_range_high_mv=32.293, vref_nonmonotonic=0, vref_cover_low_mv=16.144, vref_cover_high_mv=45.114, vref_idd_na=5.6748, vref_half_step_mv=1.0833, vref_half_step_ratio=0.52955, vref_line_mv=0.038273, vref_reference_temp_c=27, vref_drift_mv=1.6568, vref_mid_drift_mv=-1.7524
   vref_dc ff_hot_low_supply temp=70: vref_run_temp_c=70, vref_code0_v=0.51881, vref_mid_v=0.5574, vref_code31_v=0.59052, vref_step_min_mv=2.0932, vref_step_max_mv=2.7258, vref_range_low_mv=38.586, vref_range_high_mv=33.126, vref_nonmonotonic=0, vref_cover_low_mv=18.461, vref_cover_high_mv=48.282, vref_idd_na=193.66, vref_half_step_mv=1.0192, vref_half_step_ratio=0.47235, vref_line_mv=0.15517, vref_reference_temp_c=27, vref_drift_mv=3.3813, vref_mid_drift_mv=0.49178
   vref_dc ss_low_passives temp=0: vref_run_temp_c=0, vref_code0_v=0.49673, vref_mid_v=0.53026, vref_code31_v=0.56678, vref_step_min_mv=2.0241, vref_step_max_mv=2.8223, vref_range_low_mv=33.53, vref_range_high_mv=36.517, vref_nonmonotonic=0, vref_cover_low_mv=41.126, vref_cover_high_mv=23.959, vref_idd_na=1.0755, vref_half_step_mv=1.2261, vref_half_step_ratio=0.56241, vref_line_mv=0.040227, vref_reference_temp_c=27, vref_drift_mv=3.386, vref_mid_drift_mv=-2.4578
   vref_dc ss_low_passives temp=70: vref_run_temp_c=70, vref_code0_v=0.4961, vref_mid_v=0.53266, vref_code31_v=0.56425, vref_step_min_mv=2.0681, vref_step_max_mv=2.5631, vref_range_low_mv=36.56, vref_range_high_mv=31.591, vref_nonmonotonic=0, vref_cover_low_mv=41.337, vref_cover_high_mv=22.105, vref_idd_na=51.83, vref_half_step_mv=1.0244, vref_half_step_ratio=0.49019, vref_line_mv=0.10804, vref_reference_temp_c=27, vref_drift_mv=1.9578, vref_mid_drift_mv=-0.062292
   vref_dc ff_high_passives temp=0: vref_run_temp_c=0, vref_code0_v=0.52164, vref_mid_v=0.55519, vref_code31_v=0.58748, vref_step_min_mv=2.0209, vref_step_max_mv=2.333, vref_range_low_mv=33.549, vref_range_high_mv=32.29, vref_nonmonotonic=0, vref_cover_low_mv=16.107, vref_cover_high_mv=45.15, vref_idd_na=5.6832, vref_half_step_mv=1.0831, vref_half_step_ratio=0.52921, vref_line_mv=0.038273, vref_reference_temp_c=27, vref_drift_mv=1.6684, vref_mid_drift_mv=-1.7667
   vref_dc ff_high_passives temp=70: vref_run_temp_c=70, vref_code0_v=0.51886, vref_mid_v=0.55755, vref_code31_v=0.59068, vref_step_min_mv=2.1664, vref_step_max_mv=2.7259, vref_range_low_mv=38.692, vref_range_high_mv=33.126, vref_nonmonotonic=0, vref_cover_low_mv=18.413, vref_cover_high_mv=48.438, vref_idd_na=194.17, vref_half_step_mv=1.0196, vref_half_step_ratio=0.46486, vref_line_mv=0.15517, vref_reference_temp_c=27, vref_drift_mv=3.475, vref_mid_drift_mv=0.594
   vref_dc ss_cold_high_supply: vref_run_temp_c=0, vref_code0_v=0.49676, vref_mid_v=0.53029, vref_code31_v=0.56677, vref_step_min_mv=2.024, vref_step_max_mv=2.8072, vref_range_low_mv=33.532, vref_range_high_mv=36.477, vref_nonmonotonic=0, vref_cover_low_mv=41.098, vref_cover_high_mv=23.963, vref_idd_na=1.0796, vref_half_step_mv=1.2262, vref_half_step_ratio=0.56239, vref_line_mv=0.040227, vref_reference_temp_c=27, vref_drift_mv=3.3488, vref_mid_drift_mv=-2.452
   vref_dc ff_hot_low_supply: vref_run_temp_c=70, vref_code0_v=0.51881, vref_mid_v=0.5574, vref_code31_v=0.59052, vref_step_min_mv=2.0932, vref_step_max_mv=2.7258, vref_range_low_mv=38.586, vref_range_high_mv=33.126, vref_nonmonotonic=0, vref_cover_low_mv=18.461, vref_cover_high_mv=48.282, vref_idd_na=193.66, vref_half_step_mv=1.0192, vref_half_step_ratio=0.47235, vref_line_mv=0.15517, vref_reference_temp_c=27, vref_drift_mv=3.3813, vref_mid_drift_mv=0.49178
   vref_dc ss_low_passives: vref_run_temp_c=0, vref_code0_v=0.49673, vref_mid_v=0.53026, vref_code31_v=0.56678, vref_step_min_mv=2.0241, vref_step_max_mv=2.8223, vref_range_low_mv=33.53, vref_range_high_mv=36.517, vref_nonmonotonic=0, vref_cover_low_mv=41.126, vref_cover_high_mv=23.959, vref_idd_na=1.0755, vref_half_step_mv=1.2261, vref_half_step_ratio=0.56241, vref_line_mv=0.040227, vref_reference_temp_c=27, vref_drift_mv=3.386, vref_mid_drift_mv=-2.4578
   vref_dc ff_high_passives: vref_run_temp_c=70, vref_code0_v=0.51886, vref_mid_v=0.55755, vref_code31_v=0.59068, vref_step_min_mv=2.1664, vref_step_max_mv=2.7259, vref_range_low_mv=38.692, vref_range_high_mv=33.126, vref_nonmonotonic=0, vref_cover_low_mv=18.413, vref_cover_high_mv=48.438, vref_idd_na=194.17, vref_half_step_mv=1.0196, vref_half_step_ratio=0.46486, vref_line_mv=0.15517, vref_reference_temp_c=27, vref_drift_mv=3.475, vref_mid_drift_mv=0.594
   row vref_range_low, met on the schematic: 34.6018 mV (at least 31) at ss_low_passives temp=27; 4 values from 34.602 to 35.217
   row vref_range_high, met on the schematic: 31.8372 mV (at least 31) at ff_high_passives temp=27; 4 values from 31.837 to 33.132
   row vref_step_min, met on the schematic: 2.06878 mV (at least 0.5) at ff_high_passives temp=27; 4 values from 2.0688 to 2.0876
   row vref_step_max, met on the schematic: 2.42394 mV (at most 2.5) at ff_hot_low_supply temp=27; 4 values from 2.3725 to 2.4239
   row vref_step_max_temp, met on the schematic: 2.82234 mV (at most 4) at ss_low_passives temp=0; 8 values from 2.333 to 2.8223
   row vref_monotonic, met on the schematic: 0 (at most 0) at ss_cold_high_supply temp=0; 8 values from 0 to 0
   row vref_trim_drift, met on the schematic: 3.47495 mV (at most 4.4) at ff_high_passives temp=70; 8 values from 1.6568 to 3.475
   row vref_drift, met on the schematic: -2.45782 mV (at least -3, at most 3) at ss_low_passives temp=0; 8 values from -2.4578 to 0.594
   row vref_cover_low, met on the schematic: 18.4128 mV (at least 13) at ff_high_passives; 4 values from 18.413 to 41.126
   row vref_cover_high, met on the schematic: 23.9591 mV (at least 13) at ss_low_passives; 4 values from 23.959 to 48.438
   row vref_half_step, met on the schematic: 0.562415 (at least 0.4, at most 0.6) at ss_low_passives; 4 values from 0.46486 to 0.56241
   row vref_line, met on the schematic: 0.155172 mV (at least -1, at most 1) at ff_hot_low_supply; 4 values from 0.040227 to 0.15517
   row vref_current, missed on the schematic: 194.17 nA (at most 16) at ff_high_passives; 4 values from 1.0755 to 194.17, 2 outside
   row vref_current_hot, met on the schematic: 194.17 nA (at most 200) at ff_high_passives; 4 values from 1.0755 to 194.17
   Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, irotrip_vref; runs in build/crossings/vref_dc/spec

irotrip_comparator, bench ``comparator_tran``
---------------------------------------------

``signoff sim crossings/crossings.toml comparator_tran --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/comparator_tran -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   comparator_tran ss_cold_high_supply: t_rise=0.0010018, t_fall=0.003018, trip_rise=4.0708e-05, trip_fall=-0.00036595, t_res_rise=0.0001149, t_res_fall=0.000313, resolve_rise_us=14.4, resolve_fall_us=12.5, resolve_us=14.4, t_rise_monitor=0.0057803, t_fall_monitor=0.012079, rise_monitor=0.0088121, fall_monitor=-0.00039005, monitor_rise_edges=1, monitor_fall_edges=1, t_del_rise=0.00011044, t_del_fall=0.0003066, delay_rise_us=9.9371, delay_fall_us=6.1, delay_us=9.9371
   comparator_tran ff_hot_low_supply: t_rise=0.0010048, t_fall=0.003012, trip_rise=9.7306e-05, trip_fall=-0.00024262, t_res_rise=0.0001105, t_res_fall=0.0003077, resolve_rise_us=10, resolve_fall_us=7.2001, resolve_us=10, t_rise_monitor=0.0060697, t_fall_monitor=0.01204, rise_monitor=0.010347, fall_monitor=-0.00019393, monitor_rise_edges=1, monitor_fall_edges=1, t_del_rise=0.00010708, t_del_fall=0.0003037, delay_rise_us=6.5816, delay_fall_us=3.2001, delay_us=6.5816
   comparator_tran ss_low_passives: t_rise=0.0010008, t_fall=0.0030163, trip_rise=1.4496e-05, trip_fall=-0.00034644, t_res_rise=0.0001117, t_res_fall=0.0003103, resolve_rise_us=11.2, resolve_fall_us=9.8001, resolve_us=11.2, t_rise_monitor=0.0058052, t_fall_monitor=0.01207, rise_monitor=0.0090255, fall_monitor=-0.0003464, monitor_rise_edges=1, monitor_fall_edges=1, t_del_rise=0.00010807, t_del_fall=0.0003054, delay_rise_us=7.5713, delay_fall_us=4.9, delay_us=7.5713
   comparator_tran ff_high_passives: t_rise=0.0010068, t_fall=0.003013, trip_rise=0.00014006, trip_fall=-0.00026608, t_res_rise=0.0001132, t_res_fall=0.00030958, resolve_rise_us=12.7, resolve_fall_us=9.0769, resolve_us=12.7, t_rise_monitor=0.0060218, t_fall_monitor=0.012041, rise_monitor=0.010108, fall_monitor=-0.00019873, monitor_rise_edges=1, monitor_fall_edges=1, t_del_rise=0.00010908, t_del_fall=0.0003044, delay_rise_us=8.5755, delay_fall_us=3.9, delay_us=8.5755
   row comparator_resolution, met on the schematic: 14.4001 us (at most 15) at ss_cold_high_supply; 4 values from 10 to 14.4
   row comparator_delay, met on the schematic: 9.9371 us (at most 15) at ss_cold_high_supply; 4 values from 6.5816 to 9.9371
   row comparator_monitor_edges_rise, met on the schematic: 1 (at least 1, at most 1) at ss_cold_high_supply; 4 values from 1 to 1
   row comparator_monitor_edges_fall, met on the schematic: 1 (at least 1, at most 1) at ss_cold_high_supply; 4 values from 1 to 1
   Not a sign-off. Schematic of irotrip_bias, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand3_1; runs in build/crossings/comparator_tran/spec

irotrip_mux, bench ``mux_dc``
-----------------------------

``signoff sim crossings/crossings.toml mux_dc --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/mux_dc -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   mux_dc ss_cold_high_supply temp=70: leak_tap_pa=2.1623, leak_ref_pa=1.2215, ron_kohm=14.842
   mux_dc ff_hot_low_supply temp=70: leak_tap_pa=1.8323, leak_ref_pa=1.2215, ron_kohm=14.697
   mux_dc ss_low_passives temp=70: leak_tap_pa=1.9123, leak_ref_pa=1.2215, ron_kohm=19.938
   mux_dc ff_high_passives temp=70: leak_tap_pa=2.1623, leak_ref_pa=1.2215, ron_kohm=10.185
   mux_dc ss_cold_high_supply vdd=1.55: leak_tap_pa=1.55, leak_ref_pa=1.08, ron_kohm=24.75
   mux_dc ff_hot_low_supply vdd=1.55: leak_tap_pa=1.7623, leak_ref_pa=1.2215, ron_kohm=17.627
   mux_dc ss_low_passives vdd=1.55: leak_tap_pa=1.55, leak_ref_pa=1.08, ron_kohm=24.75
   mux_dc ff_high_passives vdd=1.55: leak_tap_pa=1.7623, leak_ref_pa=1.2215, ron_kohm=17.627
   row mux_leakage_tap, met on the schematic: 2.16232 pA (at most 10) at ss_cold_high_supply temp=70; 4 values from 1.8323 to 2.1623
   row mux_leakage_ref, met on the schematic: 1.22154 pA (at most 10) at ss_cold_high_supply temp=70; 4 values from 1.2215 to 1.2215
   row mux_on_resistance, met on the schematic: 24.7504 kOhm (at most 100) at ss_cold_high_supply vdd=1.55; 4 values from 17.627 to 24.75
   Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, irotrip_mux; runs in build/crossings/mux_dc/spec

irotrip_reset, bench ``reset_levels``
-------------------------------------

``signoff sim crossings/crossings.toml reset_levels --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/reset_levels -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   reset_levels ss_cold_high_supply: ratio_good=2.836e-08, ratio_cal=2.8361e-08, ratio_en=2.8361e-08, ratio_all=2.8359e-08, ratio_float=2.836e-08, low_ratio=2.8361e-08, high_ratio=0.99968, idd_good=6.7136e-12, idd_cal=9.5885e-12, idd_en=1.2364e-11, idd_all=6.7125e-12, idd_float=6.7134e-12, idd_high=1.1894e-11, idd_na=0.012364
   reset_levels ff_hot_low_supply: ratio_good=2.2498e-08, ratio_cal=2.2498e-08, ratio_en=2.2498e-08, ratio_all=2.2498e-08, ratio_float=2.2498e-08, low_ratio=2.2498e-08, high_ratio=0.99997, idd_good=1.0016e-11, idd_cal=1.264e-11, idd_en=1.5276e-11, idd_all=8.6085e-12, idd_float=1.0016e-11, idd_high=2.3987e-11, idd_na=0.023987
   reset_levels ss_low_passives: ratio_good=2.836e-08, ratio_cal=2.8361e-08, ratio_en=2.8361e-08, ratio_all=2.8359e-08, ratio_float=2.836e-08, low_ratio=2.8361e-08, high_ratio=0.99968, idd_good=3.9633e-12, idd_cal=6.4078e-12, idd_en=8.7531e-12, idd_all=3.9625e-12, idd_float=3.9633e-12, idd_high=7.6124e-12, idd_na=0.0087531
   reset_levels ff_high_passives: ratio_good=2.2498e-08, ratio_cal=2.2498e-08, ratio_en=2.2498e-08, ratio_all=2.2498e-08, ratio_float=2.2498e-08, low_ratio=2.2498e-08, high_ratio=0.99997, idd_good=1.5263e-11, idd_cal=1.8432e-11, idd_en=2.1631e-11, idd_all=1.375e-11, idd_float=1.5263e-11, idd_high=3.2713e-11, idd_na=0.032713
   row reset_low_level, met on the schematic: 2.83611e-08 (at most 0.1) at ss_cold_high_supply; 4 values from 2.2498e-08 to 2.8361e-08
   row reset_high_level, met on the schematic: 0.9996825 (at least 0.9) at ss_cold_high_supply; 4 values from 0.99968 to 0.99997
   row reset_current, met on the schematic: 0.0327134 nA (at most 3) at ff_high_passives; 4 values from 0.0087531 to 0.032713
   Not a sign-off. Schematic of irotrip_reset; runs in build/crossings/reset_levels/spec

irotrip_logic (kit cells), bench ``logic_cells``
------------------------------------------------

``signoff sim crossings/crossings.toml logic_cells --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives --samples 0 --out build/crossings/logic_cells -j 2`` exited with 0 (1 for a missed row or a failed run).

::

   logic_cells ss_cold_high_supply: enable_at=2.0049e-05, done_at=0.00041501, search_cycles=40, bit0=1.95, bit1=1.95, bit2=9.8658e-09, bit3=9.8954e-09, bit4=1.95, code=19, hyst_en_done=1.95, hyst_force_done=9.8678e-09, cal_mode_done=9.894e-09, kept0=1.95, kept1=1.95, kept2=9.8857e-09, kept3=9.8887e-09, kept4=1.95, code_kept=19, done_low_min=1.95, hyst_en_low_min=1.95, done_kept=1, cleared0=9.8823e-09, cleared1=9.8823e-09, cleared2=9.8833e-09, cleared3=9.8833e-09, cleared4=9.8822e-09, code_cleared=0, done_after_clear=1.2239e-06, done_cleared=1
   logic_cells ff_hot_low_supply: enable_at=2.0048e-05, done_at=0.00041501, search_cycles=40, bit0=1.62, bit1=1.62, bit2=2.8254e-08, bit3=2.8256e-08, bit4=1.62, code=19, hyst_en_done=1.62, hyst_force_done=2.8254e-08, cal_mode_done=2.8253e-08, kept0=1.62, kept1=1.62, kept2=2.8266e-08, kept3=2.826e-08, kept4=1.62, code_kept=19, done_low_min=1.62, hyst_en_low_min=1.62, done_kept=1, cleared0=2.8258e-08, cleared1=2.8258e-08, cleared2=2.8258e-08, cleared3=2.8258e-08, cleared4=2.8258e-08, code_cleared=0, done_after_clear=1.1436e-06, done_cleared=1
   logic_cells ss_low_passives: enable_at=2.0043e-05, done_at=0.00041501, search_cycles=40, bit0=1.7, bit1=1.7, bit2=5.0234e-09, bit3=5.0827e-09, bit4=1.7, code=19, hyst_en_done=1.7, hyst_force_done=5.0077e-09, cal_mode_done=5.0753e-09, kept0=1.7, kept1=1.7, kept2=5.0492e-09, kept3=5.0488e-09, kept4=1.7, code_kept=19, done_low_min=1.7, hyst_en_low_min=1.7, done_kept=1, cleared0=5.043e-09, cleared1=5.0431e-09, cleared2=5.0452e-09, cleared3=5.0452e-09, cleared4=5.0428e-09, code_cleared=0, done_after_clear=1.3541e-06, done_cleared=1
   logic_cells ff_high_passives: enable_at=2.0046e-05, done_at=0.00041501, search_cycles=40, bit0=1.95, bit1=1.95, bit2=4.2834e-08, bit3=4.2836e-08, bit4=1.95, code=19, hyst_en_done=1.95, hyst_force_done=4.2838e-08, cal_mode_done=4.2835e-08, kept0=1.95, kept1=1.95, kept2=4.2833e-08, kept3=4.2833e-08, kept4=1.95, code_kept=19, done_low_min=1.95, hyst_en_low_min=1.95, done_kept=1, cleared0=4.2832e-08, cleared1=4.2832e-08, cleared2=4.2832e-08, cleared3=4.2832e-08, cleared4=4.2832e-08, code_cleared=0, done_after_clear=1.0446e-06, done_cleared=1
   row logic_cells_cycles, met on the schematic: 40 cycles (at most 40) at ss_cold_high_supply; 4 values from 40 to 40
   row logic_cells_code, met on the schematic: 19 (at least 19, at most 19) at ss_cold_high_supply; 4 values from 19 to 19
   row logic_cells_kept, met on the schematic: 19 (at least 19, at most 19) at ss_cold_high_supply; 4 values from 19 to 19
   row logic_cells_done_kept, met on the schematic: 1 (at least 1) at ss_cold_high_supply; 4 values from 1 to 1
   row logic_cells_cleared, met on the schematic: 0 (at most 0) at ss_cold_high_supply; 4 values from 0 to 0
   row logic_cells_done_cleared, met on the schematic: 1 (at least 1) at ss_cold_high_supply; 4 values from 1 to 1
   Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__or3b_1, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nor2_1 and 59 more; runs in build/crossings/logic_cells/spec
