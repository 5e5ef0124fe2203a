.. Written by make crossings (scripts/crossings.py) from commit 0f082fc, run on 2026-12-23 15:15 UTC.

Corner crossings
================

These figures were written by ``make crossings`` (``scripts/crossings.py``) from commit 0f082fc, run on 2026-12-23 15:15 UTC in 46 minutes. The cell netlists were copied when the run began, and every bench read those copies.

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
     - bus_err_lsb 0.0006115
     - bus_err_lsb 0.002475
     - bus_err_lsb 0.0002928
     - bus_err_lsb 0.006894
   * - ``tapsel``
     - ``path``
     - bus_err_lsb 0.0006115
     - bus_err_lsb 0.002475
     - bus_err_lsb 0.0002928
     - bus_err_lsb 0.006894
   * - ``finesel``
     - ``path``
     - bus_err_lsb 0.0006115
     - bus_err_lsb 0.002475
     - bus_err_lsb 0.0002928
     - bus_err_lsb 0.006894
   * - ``unitpair``
     - ``amp_dc``
     - fine_inl_lsb 0.0208
     - fine_inl_lsb 0.01117
     - fine_inl_lsb 0.02271
     - fine_inl_lsb 0.01375
   * - ``pairs``
     - ``amp_dc``
     - fine_inl_lsb 0.0208
     - fine_inl_lsb 0.01117
     - fine_inl_lsb 0.02271
     - fine_inl_lsb 0.01375
   * - ``classab``
     - ``amp_dc``
     - fine_inl_lsb 0.0208
     - fine_inl_lsb 0.01117
     - fine_inl_lsb 0.02271
     - fine_inl_lsb 0.01375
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
     - pm_deg 75.22 to 78.85, met
     - pm_deg 71.15 to 74.57, met
     - pm_deg 68.79 to 71.05, met
     - pm_deg 76.6 to 79.97, met
   * - ``cruvia_seq``
     - ``pd``
     - ivdd_ua 0.001293, met
     - ivdd_ua 0.09034, met
     - ivdd_ua 0.0006886, met
     - ivdd_ua 0.1069, met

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
     - ivdd_ua 0.001293
     - ivdd_ua at most 1
     - ivdd_ua met
     - 648
   * - ``pd``
     - ``fast_hot_low``
     - ivdd_ua 0.09034
     - ivdd_ua at most 1
     - ivdd_ua met
     - 572
   * - ``pd``
     - ``ss_passives_bcs``
     - ivdd_ua 0.0006886
     - ivdd_ua at most 1
     - ivdd_ua met
     - 735
   * - ``pd``
     - ``ff_passives_wcs``
     - ivdd_ua 0.1069
     - ivdd_ua at most 1
     - ivdd_ua met
     - 510
   * - ``pwrctl``
     - ``slow_cold_high``
     - vddl_rise_ns 13, rstn_delay_ns 212.1, vddl_droop_mv 80.58, ready_low_pd 1, ready_passes 1, ipd_na 0.7536
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 1060
   * - ``pwrctl``
     - ``fast_hot_low``
     - vddl_rise_ns 16.9, rstn_delay_ns 136, vddl_droop_mv 75.49, ready_low_pd 1, ready_passes 1, ipd_na 14.75
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 964
   * - ``pwrctl``
     - ``ss_passives_bcs``
     - vddl_rise_ns 15.88, rstn_delay_ns 158.7, vddl_droop_mv 63.95, ready_low_pd 1, ready_passes 1, ipd_na 0.6835
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 1026
   * - ``pwrctl``
     - ``ff_passives_wcs``
     - vddl_rise_ns 14.53, rstn_delay_ns 192.4, vddl_droop_mv 98.71, ready_low_pd 1, ready_passes 1, ipd_na 16.96
     - ready_low_pd 1, ready_passes 1
     - ready_low_pd met, ready_passes met
     - 1069
   * - ``path``
     - ``slow_cold_high``
     - bus_err_lsb 0.0006115, bus_settle_ns 6.515, unit_settle_ns 3.243, jump_settle_ns 70.9, glitch_lsb 0.5297, iref_ua 6.849, ipd_na 0.2163
     - \ 
     - printed
     - 220
   * - ``path``
     - ``fast_hot_low``
     - bus_err_lsb 0.002475, bus_settle_ns 4.651, unit_settle_ns 2.751, jump_settle_ns 91.49, glitch_lsb 0.585, iref_ua 8.159, ipd_na 26.69
     - \ 
     - printed
     - 162
   * - ``path``
     - ``ss_passives_bcs``
     - bus_err_lsb 0.0002928, bus_settle_ns 8.7, unit_settle_ns 4.672, jump_settle_ns 56.02, glitch_lsb 0.5306, iref_ua 8.279, ipd_na 0.1738
     - \ 
     - printed
     - 243
   * - ``path``
     - ``ff_passives_wcs``
     - bus_err_lsb 0.006894, bus_settle_ns 4.006, unit_settle_ns 1.493, jump_settle_ns 92.66, glitch_lsb 0.7568, iref_ua 6.736, ipd_na 28.97
     - \ 
     - printed
     - 169
   * - ``loop``
     - ``slow_cold_high``
     - pm_deg 75.22 to 78.85, ugf_mhz 1.757 to 1.795
     - pm_deg at least 55
     - pm_deg met
     - 63
   * - ``loop``
     - ``fast_hot_low``
     - pm_deg 71.15 to 74.57, ugf_mhz 2.153 to 2.21
     - pm_deg at least 55
     - pm_deg met
     - 37
   * - ``loop``
     - ``ss_passives_bcs``
     - pm_deg 68.79 to 71.05, ugf_mhz 2.283 to 2.334
     - pm_deg at least 55
     - pm_deg met
     - 74
   * - ``loop``
     - ``ff_passives_wcs``
     - pm_deg 76.6 to 79.97, ugf_mhz 1.612 to 1.651
     - pm_deg at least 55
     - pm_deg met
     - 36
   * - ``startup``
     - ``slow_cold_high``
     - bias_ratio 1, tail_ua 0.8466, boost_ua 8.111, tail_settle_us 1.828, ipd_na 1.496
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 37
   * - ``startup``
     - ``fast_hot_low``
     - bias_ratio 1, tail_ua 1.279, boost_ua 11.87, tail_settle_us 1.736, ipd_na 21.17
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 33
   * - ``startup``
     - ``ss_passives_bcs``
     - bias_ratio 1, tail_ua 0.9451, boost_ua 8.898, tail_settle_us 1.709, ipd_na 1.185
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 30
   * - ``startup``
     - ``ff_passives_wcs``
     - bias_ratio 1, tail_ua 1.12, boost_ua 10.57, tail_settle_us 1.886, ipd_na 29.21
     - bias_ratio 0.95 to 1.05
     - bias_ratio met
     - 28
   * - ``amp_dc``
     - ``slow_cold_high``
     - fine_inl_lsb 0.0208, amp_inl_lsb 0.05795, vos_mv 0.4978, vds_mirror_min_mv 296, vsd_pair_min_mv 233.6, ivdd_ua 30.64
     - \ 
     - printed
     - 9
   * - ``amp_dc``
     - ``fast_hot_low``
     - fine_inl_lsb 0.01117, amp_inl_lsb 0.1158, vos_mv 0.6498, vds_mirror_min_mv 139.9, vsd_pair_min_mv 202.5, ivdd_ua 34.96
     - \ 
     - printed
     - 11
   * - ``amp_dc``
     - ``ss_passives_bcs``
     - fine_inl_lsb 0.02271, amp_inl_lsb 0.05082, vos_mv 0.1945, vds_mirror_min_mv 296.1, vsd_pair_min_mv 238.8, ivdd_ua 27.92
     - \ 
     - printed
     - 10
   * - ``amp_dc``
     - ``ff_passives_wcs``
     - fine_inl_lsb 0.01375, amp_inl_lsb 0.1292, vos_mv 1.023, vds_mirror_min_mv 139.8, vsd_pair_min_mv 198.5, ivdd_ua 36.94
     - \ 
     - printed
     - 9

Runs
----

Every run's deck and log are under ``build/crossings/CROSSING-BENCH/spec``, and ``sim.out`` there holds what ``signoff sim`` printed. A run's time is its wall-clock time, with up to three runs at once. All 24 runs printed their figures.
