Crossings
=========

The sign-off corners pair slow devices with cold and fast devices with heat, each with its own passives and supplies. Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow but the corners leave out. The corners below are in benches/crossings.toml, and `make crossings` runs them all. All figures are from the schematic, on the netlists of commit d32f5f0, except the power_up figures, which are from the same netlists with the bench's 0.2 us step.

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

Each bench was run as ``signoff sim benches/crossings.toml BENCH --corner CROSSINGS``, the converter's base-charge cases as ``signoff sim benches/crossings.toml base_charge --corner tt_hot_slow_hbt``, and the test-mode bench at tt_hot_slow_hbt and ff_hot_slow_passives.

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
     - 3.43
     - 3.98
     - 3.84
     - 4.00
     - 3.86
   * - noise_uv, estimate from .noise (noise)
     - 200, stretch 100
     - 45.3
     - 93.2
     - 84.4
     - 88.9
     - 49.2
   * - vce_max_v (vce)
     - 1.5
     - 1.011
     - 0.924
     - 0.814
     - 0.875
     - 1.140
   * - vbe_reverse_max_v (vce)
     - 1.5
     - 1.269
     - 1.445
     - 1.376
     - 1.404
     - 1.300
   * - driver_tau_ns (driver)
     - 1.2
     - 0.573
     - 0.563
     - 0.479
     - 0.604
     - 0.679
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
     - 2.21
     - 1.83
   * - drive_gap_ns (shifter)
     - at least 0.5
     - 1.52
     - 1.00
     - 1.30
     - 1.29
     - 1.47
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
     - 393 / 394
     - 500 / 500
     - 368 / 368
     - 427 / 427
     - 451 / 451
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
     - 0.35
     - 0.32
     - 0.27
     - 0.21
   * - leakage_margin (clk_watch)
     - at least 10
     - 106457
     - 927
     - 948
     - 2684
     - 115793
   * - vref_absent_ua (power_up)
     - 1
     - 0.00000002
     - 0.015
     - 0.015
     - 0.004
     - 0.00000002
   * - input_absent_ua (power_up)
     - 1
     - 0.005
     - 0.604
     - 0.604
     - 0.151
     - 0.005
   * - vce_stop_max_v (clock_stop)
     - 1.5
     - 1.016
     - 0.937
     - 0.818
     - 0.884
     - 1.156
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
     - 1.440
     -
     - 1.394
     -
   * - codes of the centres of 12, 1012, 767 (base_charge)
     - 1 LSB
     -
     -
     -
     - 13, 1011, 767
     -

What we saw
-----------

- Every row holds at every crossing. The closest are the vref_switch at ff_hot_low_supply (9.67 ohm against 10), the reverse Vbe at ff_hot_slow_passives (1.445 V in the vce bench and 1.440 V in test mode, against 1.5 V) and the input current with vdd absent at the fast and hot crossings (0.60 uA against 1 uA, from the drivers' NMOS leakage, see the design notes).
- At 125 C with the slow HBT the centres of codes 12 and 1012 convert to 13 and 1011, one code towards mid-scale, while 767 converts exactly. That is within the 1 LSB of the DC row but leaves no margin there. The plan budgets 0.6 LSB of base charge at this crossing, and the drivers' NMOS leakage during tracking moves a full-scale sample the same way (about 0.4 LSB by estimate at 125 C). The Python model will carry the base-charge term and separate the two.
- input_tg's largest on-resistance reaches 529 ohm at ff_hot_low_supply, over the plan's 500 ohm target. It is not a row. With the 1 kohm source the tracking time constant is about 10 ns, so the 125 ns of tracking is still over twelve time constants.
- The power_up bench first stalled with "timestep too small" in the npn13G2 at ff_hot_low_supply and ss_cold_split. Its time step is now held to 0.2 us, and it converges at the three sign-off corners and the five crossings.
- The offset bench (30 mismatch samples) and the whole converter at the eight inputs were not run at the crossings.
