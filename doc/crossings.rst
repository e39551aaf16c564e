Crossings
=========

The sign-off corners pair slow devices with cold and fast devices with heat, each with its own passives and supplies. Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow but the corners leave out. The corners below are in benches/crossings.toml, and `make crossings` runs them all. The figures below are from one ``make crossings`` run on commit ca72401, with the drawn comparator core's extraction and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 10 10 40

   * - Crossing
     - Process
     - Temp
     - vdd / vdda
     - res, cap, hbt
     - Why
   * - ss_cold_fast_passives
     - ss
     - -40 C
     - 1.08 / 2.97 V
     - bcs
     - slow and cold devices with fast passives and HBT
   * - ff_hot_slow_passives
     - ff
     - 125 C
     - 1.32 / 3.63 V
     - wcs
     - fast and hot devices with slow passives and HBT
   * - ff_hot_low_supply
     - ff
     - 125 C
     - 1.08 / 2.97 V
     - bcs
     - fast and hot at the lowest supplies
   * - tt_hot_slow_hbt
     - tt
     - 125 C
     - 1.2 / 3.3 V
     - typ, typ, wcs
     - 125 C with the slow HBT, where the base charge is largest
   * - ss_cold_split
     - ss
     - -40 C
     - 1.08 / 3.63 V
     - wcs
     - the up_shifters' tightest headroom

Each bench was run as ``signoff sim benches/crossings.toml BENCH --corner CROSSINGS``, the converter's base-charge cases as ``signoff sim benches/crossings.toml base_charge --corner tt_hot_slow_hbt``, the test-mode bench at tt_hot_slow_hbt and ff_hot_slow_passives, and the converter's centres of codes 12, 594 and 1012 at 50% and 60% duty (duty_codes) at tt_hot_slow_hbt and ff_hot_low_supply.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 11 11

   * - Figure (bench)
     - Limit
     - ss_cold fast passives
     - ff_hot slow passives
     - ff_hot low supply
     - tt hot slow HBT
     - ss_cold split
   * - decision_ns (decide)
     - 8
     - 3.63
     - 4.08
     - 4.16
     - 4.38
     - 3.89
   * - noise_uv at the last firing, worse of 40% and 60% duty, estimate from .noise (noise)
     - 200, stretch 100
     - 56.4
     - 159.2
     - 119.2
     - 163.7
     - 61.4
   * - vce_max_v (vce)
     - 1.5
     - 0.997
     - 0.905
     - 0.793
     - 0.858
     - 1.130
   * - vbe_reverse_max_v (vce)
     - 1.5
     - 1.230
     - 1.415
     - 1.332
     - 1.367
     - 1.244
   * - driver_tau_ns (driver)
     - 1.2
     - 0.587
     - 0.651
     - 0.553
     - 0.675
     - 0.694
   * - vref_switch_ohm (driver)
     - 10
     - 6.48
     - 7.04
     - 9.67
     - 8.80
     - 4.57
   * - shifter_delay_ns (shifter)
     - 5
     - 1.99
     - 1.79
     - 2.26
     - 2.20
     - 1.83
   * - drive_gap_ns (shifter)
     - at least 0.5
     - 1.61
     - 1.01
     - 1.47
     - 1.39
     - 1.35
   * - tg_ron_max_ohm (dac_units)
     - 500, plan target
     - 317
     - 388
     - 529
     - 483
     - 240
   * - top_switch_ron_ohm (dac_units)
     - 300, plan target
     - 221
     - 152
     - 282
     - 218
     - 97
   * - trip_min_ns / trip_max_ns (clk_watch)
     - 200 to 1000
     - 376 / 376
     - 467 / 467
     - 350 / 350
     - 405 / 405
     - 420 / 420
   * - false_trips (clk_watch)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - watch_current_ua (clk_watch)
     - 1
     - 0.22
     - 0.36
     - 0.33
     - 0.28
     - 0.23
   * - leakage_margin (clk_watch)
     - at least 10
     - 108533
     - 989
     - 995
     - 2822
     - 119367
   * - vref_absent_ua / input_absent_ua, vdd absent (power_up)
     - 1
     - no figure
     - 0.016 / 0.084
     - 0.016 / 0.072
     - no figure
     - 0.0019 / 0.070
   * - vdda_absent_vref_ua / vdda_absent_input_ua, pins at 0.3 V (power_up)
     - 1
     - 0.00005 / 0.00001
     - 0.0015 / 0.0021
     - 0.0018 / 0.0022
     - 0.0011 / 0.0010
     - 0.00004 / 0.00001
   * - full_scale_input_ua, vinp at 1.0 V with vdda absent (power_up)
     - 1
     - 0.00001
     - 0.0025
     - 0.0026
     - 0.0010
     - 0.00001
   * - ramp_vref_ua / ramp_input_ua, 5 us meter (power_up)
     - 1
     - no figure
     - 0.94 / 0.51
     - 0.80 / 0.44
     - no figure
     - 0.53 / 0.52
   * - vdd_ok rise, lowest / highest, and fall (power_up)
     - 0.9 to 1.05, at least 0.9
     - - / 1.023 / -
     - 1.032 / 1.035 / 0.997
     - 1.027 / 1.029 / 0.997
     - - / 1.032 / -
     - 1.026 / 1.027 / 0.997
   * - vce_stop_max_v (clock_stop)
     - 1.5
     - 1.002
     - 0.917
     - 0.799
     - 0.867
     - 1.145
   * - trip time in the clock_stop decks, ns (clock_stop)
     - 200 to 1000
     - 366
     - 453
     - 341
     - 393
     - 407
   * - correct_decisions, full_scale_correct (testmode)
     - 8, 2
     -
     - 8, 2
     -
     - 8, 2
     -
   * - vbe_reverse_fs_v (testmode)
     - 1.5
     -
     - 1.413
     -
     - 1.361
     -
   * - codes of the centres of 12, 1012, 767 (base_charge)
     - 1 LSB
     -
     -
     -
     - 13, 1012, 767
     -
   * - codes of the centres of 12, 594, 1012 at 50% / 60% duty (duty_codes)
     - 1 LSB (duty row 0)
     -
     -
     - 12, 594, 1012 / 12, 594, 1012
     - 13, 594, 1012 / 13, 594, 1012
     -

What we saw
-----------

- Every row that ran holds at every crossing, except where noted here. The closest are the vref_switch at ff_hot_low_supply (9.67 ohm against 10), the reverse Vbe at ff_hot_slow_passives (1.415 V in the vce bench and 1.413 V in test mode, against 1.5 V) and the current from vref through the ramps at ff_hot_slow_passives (0.94 uA against 1 uA).
- The noise at the last firing at 60% duty reaches 159 uV at ff_hot_slow_passives and 164 uV at tt_hot_slow_hbt, under the specification's 200 uV but over its 100 uV stretch and the project's 80 uV row, which are already unmet at ff_hot in CI.
- At 125 C with the slow HBT the centre of code 12 converts to 13, at 50% and at 60% duty, while 594, 1012 and 767 convert exactly. That is within the 1 LSB of the DC row but misses the duty_limits row's 0 LSB, which CI holds at the three corners only. Base charge and the drivers' leakage while tracking both move a sample near zero scale this way at 125 C. At ff_hot_low_supply all six centres convert exactly.
- clk_watch trips after 341 ns at ff_hot_low_supply in the clock_stop decks (350 ns in the clk_watch bench), the lowest of all runs. The datasheet's lowest clock is derived from it.
- input_tg's largest on-resistance, now an NMOS alone, reaches 529 ohm at ff_hot_low_supply, over the plan's 500 ohm target. It is not a row. With the 1 kohm source the tracking time constant is about 10 ns, so the 125 ns of tracking is still over twelve time constants.
- The power_up bench stopped with "timestep too small" in the npn13G2 at ss_cold_fast_passives and tt_hot_slow_hbt, each time in the vdda-first balanced case as the reference switches opened in the brown-out (at 354 and 358 us). The bench gives no figure for a case that stops short, so the vdd-absent and ramp figures of those two crossings are missing. The other three cases ran there, and all four at the other crossings.
- The offset bench (30 mismatch samples), the brown_out deck and the whole converter at the eight inputs were not run at the crossings.
