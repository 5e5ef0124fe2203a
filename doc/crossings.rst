.. Written by make crossings (scripts/crossings.py) from commit 18c4413, run on 2026-12-25 13:58 UTC.

Corner crossings
================

These figures were written by ``make crossings`` (``scripts/crossings.py``) from commit 18c4413, run on 2026-12-25 13:58 UTC in 62 minutes. The cell netlists were copied when the run began, and every bench read those copies.

The locked corners (typical, slow and fast) tie supply and temperature to the process. The specification's ranges of 1.14 V to 1.32 V and -20 C to 85 C also allow the crossings below, which are run once, outside CI. Each block is simulated with its shortest bench, as transistors from their schematics or, for a block drawn in the configuration, from its extraction, through ``signoff sim`` on a copy of ``signoff/cruvia.toml`` that holds these four corners in place of the locked ones.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors, capacitors, HBT
     - VDD (V)
     - Temperature (C)
   * - ``slow_cold_high``
     - ss
     - wcs
     - 1.32
     - -20
   * - ``fast_hot_low``
     - ff
     - bcs
     - 1.14
     - 85
   * - ``ss_passives_bcs``
     - ss
     - bcs
     - 1.14
     - -20
   * - ``ff_passives_wcs``
     - ff
     - wcs
     - 1.32
     - 85

Blocks
------

A block's entry gives the figure that a row of the specification bounds, or else the bench's first figure. Blocks that share a bench share its run.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - ``slow_cold_high``
     - ``fast_hot_low``
     - ``ss_passives_bcs``
     - ``ff_passives_wcs``
   * - ``rstring``
     - ``path``
     - bus_err_lsb 0.04036
     - bus_err_lsb 0.1021
     - bus_err_lsb 0.03649
     - bus_err_lsb 0.1181
   * - ``tapsel``
     - ``path``
     - bus_err_lsb 0.04036
     - bus_err_lsb 0.1021
     - bus_err_lsb 0.03649
     - bus_err_lsb 0.1181
   * - ``finesel``
     - ``path``
     - bus_err_lsb 0.04036
     - bus_err_lsb 0.1021
     - bus_err_lsb 0.03649
     - bus_err_lsb 0.1181
   * - ``unitpair``
     - ``amp_dc``
     - fine_inl_lsb 0.03326
     - fine_inl_lsb 0.03246
     - fine_inl_lsb 0.02888
     - fine_inl_lsb 0.03571
   * - ``pairs``
     - ``amp_dc``
     - fine_inl_lsb 0.03326
     - fine_inl_lsb 0.03246
     - fine_inl_lsb 0.02888
     - fine_inl_lsb 0.03571
   * - ``classab``
     - ``amp_dc``
     - fine_inl_lsb 0.03326
     - fine_inl_lsb 0.03246
     - fine_inl_lsb 0.02888
     - fine_inl_lsb 0.03571
   * - ``span``
     - ``loop_2x``
     - pm_deg 75.66 to 79.99, met
     - pm_deg 68.65 to 71.93, met
     - pm_deg 66.86 to 69.98, met
     - pm_deg 76.86 to 80.33, met
   * - ``refbuf``
     - ``refbuf``
     - refbuf_pm_deg 71.41, met
     - refbuf_pm_deg 60.79, met
     - refbuf_pm_deg 63.2, met
     - refbuf_pm_deg 67.15, met
   * - ``bias``
     - ``startup``
     - bias_ratio 1, met
     - bias_ratio 1, met
     - bias_ratio 1, met
     - bias_ratio 1, met
   * - ``pwrctl``
     - ``pwrctl``
     - ready_low_pd 1, met; ready_passes 1, met
     - ready_low_pd 1, met; ready_passes 1, met
     - ready_low_pd 1, met; ready_passes 1, met
     - ready_low_pd 1, met; ready_passes 1, met
   * - ``cruvia_decode``
     - ``loop``
     - pm_deg 74.59 to 78.27, met
     - pm_deg 70.49 to 73.89, met
     - pm_deg 68.14 to 70.44, met
     - pm_deg 76.08 to 79.43, met
   * - ``cruvia_seq``
     - ``pd``
     - ivdd_ua 0.007605, met
     - ivdd_ua 0.3275, met
     - ivdd_ua 0.005176, met
     - ivdd_ua 0.385, met

Figures
-------

A bound comes from a row of the specification for that figure, applied here at every crossing, or, for the flags of bench pwrctl, from the deck, which prints 1 for a pass. Repeated figures (the phase margin at three codes, the bias ratio after 22 us and 240 us) are given as their range, and every value must meet the bound.

.. list-table::
   :header-rows: 1
   :widths: 10 14 44 14 12 6

   * - Bench
     - Crossing
     - Figures
     - Bound
     - Status
     - Time (s)
   * - ``pd``
     - ``slow_cold_high``
     - ivdd_ua 0.007605
     - ivdd_ua at most 1
     - ivdd_ua met
     - 895
   * - ``pd``
     - ``fast_hot_low``
     - ivdd_ua 0.3275
     - ivdd_ua at most 1
     - ivdd_ua met
     - 731
   * - ``pd``
     - ``ss_passives_bcs``
     - ivdd_ua 0.005176
     - ivdd_ua at most 1
     - ivdd_ua met
     - 926
   * - ``pd``
     - ``ff_passives_wcs``
     - ivdd_ua 0.385
     - ivdd_ua at most 1
     - ivdd_ua met
     - 731
   * - ``pwrctl``
     - ``slow_cold_high``
     - vddl_rise_ns 12.99, rstn_delay_ns 212, vddl_droop_mv 80.53, ready_low_pd 1, ready_passes 1, ipd_na 0.8646
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 566
   * - ``pwrctl``
     - ``fast_hot_low``
     - vddl_rise_ns 16.9, rstn_delay_ns 136, vddl_droop_mv 75.53, ready_low_pd 1, ready_passes 1, ipd_na 21.71
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 505
   * - ``pwrctl``
     - ``ss_passives_bcs``
     - vddl_rise_ns 15.88, rstn_delay_ns 158.7, vddl_droop_mv 63.96, ready_low_pd 1, ready_passes 1, ipd_na 0.7561
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 533
   * - ``pwrctl``
     - ``ff_passives_wcs``
     - vddl_rise_ns 14.53, rstn_delay_ns 192.4, vddl_droop_mv 98.71, ready_low_pd 1, ready_passes 1, ipd_na 25.21
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 574
   * - ``path``
     - ``slow_cold_high``
     - bus_err_lsb 0.04036, bus_settle_ns 515.9, unit_settle_ns 3.495, jump_settle_ns 553.5, glitch_lsb 0.568, iref_ua 6.85, ipd_na 2.954
     - \ 
     - printed
     - 534
   * - ``path``
     - ``fast_hot_low``
     - bus_err_lsb 0.1021, bus_settle_ns 572.4, unit_settle_ns 3.093, jump_settle_ns 659.3, glitch_lsb 0.5965, iref_ua 8.161, ipd_na 87.92
     - \ 
     - printed
     - 175
   * - ``path``
     - ``ss_passives_bcs``
     - bus_err_lsb 0.03649, bus_settle_ns 554.9, unit_settle_ns 4.829, jump_settle_ns 590.3, glitch_lsb 0.5402, iref_ua 8.28, ipd_na 2.222
     - \ 
     - printed
     - 870
   * - ``path``
     - ``ff_passives_wcs``
     - bus_err_lsb 0.1181, bus_settle_ns 581.2, unit_settle_ns 1.401, jump_settle_ns 675.7, glitch_lsb 0.7806, iref_ua 6.738, ipd_na 102.2
     - \ 
     - printed
     - 183
   * - ``loop_2x``
     - ``slow_cold_high``
     - pm_deg 75.66 to 79.99, ugf_mhz 1.869 to 1.943
     - pm_deg at least 55
     - pm_deg met
     - 738
   * - ``loop_2x``
     - ``fast_hot_low``
     - pm_deg 68.65 to 71.93, ugf_mhz 2.172 to 2.241
     - pm_deg at least 55
     - pm_deg met
     - 571
   * - ``loop_2x``
     - ``ss_passives_bcs``
     - pm_deg 66.86 to 69.98, ugf_mhz 2.302 to 2.392
     - pm_deg at least 55
     - pm_deg met
     - 655
   * - ``loop_2x``
     - ``ff_passives_wcs``
     - pm_deg 76.86 to 80.33, ugf_mhz 1.702 to 1.756
     - pm_deg at least 55
     - pm_deg met
     - 554
   * - ``loop``
     - ``slow_cold_high``
     - pm_deg 74.59 to 78.27, ugf_mhz 1.783 to 1.822
     - pm_deg at least 55
     - pm_deg met
     - 333
   * - ``loop``
     - ``fast_hot_low``
     - pm_deg 70.49 to 73.89, ugf_mhz 2.177 to 2.232
     - pm_deg at least 55
     - pm_deg met
     - 253
   * - ``loop``
     - ``ss_passives_bcs``
     - pm_deg 68.14 to 70.44, ugf_mhz 2.313 to 2.365
     - pm_deg at least 55
     - pm_deg met
     - 300
   * - ``loop``
     - ``ff_passives_wcs``
     - pm_deg 76.08 to 79.43, ugf_mhz 1.63 to 1.667
     - pm_deg at least 55
     - pm_deg met
     - 271
   * - ``refbuf``
     - ``slow_cold_high``
     - refbuf_pm_deg 71.41, refbuf_ugf_mhz 2.302, refbuf_vn_uv 44.09, refbuf_bow_uv 3.855, refbuf_ivdd_ua 7.003, refbuf_start_us 0.7435
     - refbuf_pm_deg at least 55
     - refbuf_pm_deg met
     - 3
   * - ``refbuf``
     - ``fast_hot_low``
     - refbuf_pm_deg 60.79, refbuf_ugf_mhz 1.865, refbuf_vn_uv 60.08, refbuf_bow_uv 22.47, refbuf_ivdd_ua 6.999, refbuf_start_us 0.8429
     - refbuf_pm_deg at least 55
     - refbuf_pm_deg met
     - 3
   * - ``refbuf``
     - ``ss_passives_bcs``
     - refbuf_pm_deg 63.2, refbuf_ugf_mhz 2.682, refbuf_vn_uv 44.38, refbuf_bow_uv 5.223, refbuf_ivdd_ua 6.985, refbuf_start_us 0.7748
     - refbuf_pm_deg at least 55
     - refbuf_pm_deg met
     - 3
   * - ``refbuf``
     - ``ff_passives_wcs``
     - refbuf_pm_deg 67.15, refbuf_ugf_mhz 1.609, refbuf_vn_uv 59.71, refbuf_bow_uv 18.53, refbuf_ivdd_ua 7.011, refbuf_start_us 0.7467
     - refbuf_pm_deg at least 55
     - refbuf_pm_deg met
     - 3
   * - ``startup``
     - ``slow_cold_high``
     - bias_ratio 1, tail_ua 0.8465, boost_ua 8.179, tail_settle_us 1.793, ipd_na 2.504
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 44
   * - ``startup``
     - ``fast_hot_low``
     - bias_ratio 1, tail_ua 1.279, boost_ua 11.94, tail_settle_us 1.671, ipd_na 34.55
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 28
   * - ``startup``
     - ``ss_passives_bcs``
     - bias_ratio 1, tail_ua 0.9451, boost_ua 8.913, tail_settle_us 1.676, ipd_na 2.171
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 33
   * - ``startup``
     - ``ff_passives_wcs``
     - bias_ratio 1, tail_ua 1.119, boost_ua 10.66, tail_settle_us 1.816, ipd_na 44.12
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 27
   * - ``amp_dc``
     - ``slow_cold_high``
     - fine_inl_lsb 0.03326, amp_inl_lsb 0.08886, vos_mv 1.548, vds_mirror_min_mv 264, vsd_pair_min_mv 234.1, ivdd_ua 30.65
     - \ 
     - printed
     - 6
   * - ``amp_dc``
     - ``fast_hot_low``
     - fine_inl_lsb 0.03246, amp_inl_lsb 0.1765, vos_mv 3.585, vds_mirror_min_mv 98.01, vsd_pair_min_mv 204, ivdd_ua 34.98
     - \ 
     - printed
     - 6
   * - ``amp_dc``
     - ``ss_passives_bcs``
     - fine_inl_lsb 0.02888, amp_inl_lsb 0.0816, vos_mv 1.232, vds_mirror_min_mv 264.1, vsd_pair_min_mv 239.3, ivdd_ua 27.93
     - \ 
     - printed
     - 6
   * - ``amp_dc``
     - ``ff_passives_wcs``
     - fine_inl_lsb 0.03571, amp_inl_lsb 0.1888, vos_mv 3.958, vds_mirror_min_mv 97.9, vsd_pair_min_mv 200, ivdd_ua 36.96
     - \ 
     - printed
     - 6

Runs
----

Every run's deck and log are under ``build/crossings/CROSSING-BENCH/spec``, and ``sim.out`` there holds what ``signoff sim`` printed. A run's time is its wall-clock time, with up to three runs at once. All 32 runs printed their figures.
