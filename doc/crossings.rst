Crossings
=========

The specification's three corners are tt, slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). This note records the blocks and the filter at three crossings outside them, where process, supply, temperature and passives pull against each other:

- fast_hot_low_supply: ff, 1.08 V, 85 C, bcs passives
- slow_cold_fast_passives: ss, 1.08 V, -20 C, bcs passives
- fast_hot_slow_passives: ff, 1.32 V, 85 C, wcs passives

and the trim range over ten mismatch samples at the two sign-off corners at its ends.

All figures come from one run of ``make crossings`` (scripts/crossings.sh) on 2026-12-24, started at 05:53 UTC, with the bias start-up segment of 14 units. The amplifier, the clamp and the bias are their extracted netlists (layout keys of signoff/biquad.toml); the trim array, the comparator and the switches are their schematics. Each bench ran as

``signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0 -j 1``

where signoff/crossings.toml adds the three crossings to signoff/biquad.toml, and the trim-range samples as

``signoff sim signoff/biquad.toml ac --corner CORNER --samples 10 -j 1``.

The figures were copied by hand from the printed lines of that run (build/crossings/, not committed). No block stopped working and no row of the specification was missed at a crossing, so no crossing became a row of signoff/biquad.toml. The clamp leakage budget of the plan, missed at fast_hot, is also missed at both ff crossings and stays listed in signoff/pending.

Filter
------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - fast_hot_low_supply
     - slow_cold_fast_passives
     - fast_hot_slow_passives
   * - ac.trim_code (code of the AC search)
     -
     - 60
     - 40
     - 12
   * - ac.f0_khz at that code
     -
     - 10.036
     - 9.957
     - 9.898
   * - ac.q
     - 4.5 to 5.5
     - 4.903
     - 5.162
     - 4.911
   * - ac.peak_gain_db
     -
     - -0.228
     - +0.216
     - -0.146
   * - ac.f0_code0_khz and ac.f0_code63_khz
     -
     - 26.85 and 9.73
     - 21.06 and 7.64
     - 13.22 and 4.79
   * - recovery.settle_ms, preload to opposite rails
     - at most 2
     - 0.446
     - 0.354
     - 0.492

Blocks
------

.. list-table::
   :header-rows: 1

   * - bench and figure
     - fast_hot_low_supply
     - slow_cold_fast_passives
     - fast_hot_slow_passives
   * - ota_noise.ota_noise_total_uv
     - 37.6
     - 36.5
     - 43.2
   * - ota_drive.ota_sink_ratio (sink against the clamped load)
     - 2.15
     - 1.36
     - 2.13
   * - ota_drive.ota_gain_swing_db
     - 62.7
     - 66.9
     - 66.8
   * - ota_open_loop.ota_gain_db
     - 70.4
     - 75.6
     - 72.2
   * - ota_open_loop.ota_gbw_rc_mhz (GBW times the RC factor)
     - 1.18
     - 1.10
     - 1.69
   * - ota_open_loop.ota_pm_deg (worst loop)
     - 65.1
     - 69.5
     - 74.0
   * - clamp_dc.clamp_knee_v
     - 0.292 to 0.300
     - 0.300 to 0.300
     - 0.293 to 0.300
   * - clamp_dc.clamp_i_010_na (plan budget 0.2 nA)
     - 0.214
     - 0.015
     - 0.211
   * - clamp_dc.clamp_v_09ua_v
     - 0.382
     - 0.362
     - 0.383
   * - bias_noise.vcm_noise_uvrms
     - 28.8
     - 24.6
     - 28.5
   * - startup.settle_us, 10 us ramp (limit 50)
     - 9.96
     - 16.45
     - 10.47
   * - trim_switch.ron_c_ns (plan budget 10 ns)
     - 2.96
     - 4.12
     - 2.66
   * - comparator.cmp_hysteresis_mv
     - 6.71
     - 6.47
     - 6.87
   * - comparator.cmp_delay_small_slow_us and cmp_delay_large_fast_us
     - 4.47 and 0.28
     - 4.36 and 0.31
     - 4.63 and 0.31
   * - comparator.cmp_idd_off_na
     - 4.05
     - 0.019
     - 4.31

The startup bench at 1 ms ramps settled by the time the supply reached 90 % at all three crossings.

Trim range over mismatch
------------------------

The AC search of the ac bench (the same code rule as the logic) over ten mismatch samples:

.. list-table::
   :header-rows: 1

   * - corner
     - code found, every sample
     - f0 at that code, kHz
     - f0 at the end of the range, kHz
     - Q
   * - slow_cold
     - 1
     - 10.001 to 10.080
     - code 0: 10.279 to 10.361
     - 5.071 to 5.461
   * - fast_hot
     - 60
     - 9.987 to 10.042
     - code 63: 9.684 to 9.737
     - 4.965 to 5.021

At slow_cold code 0 stays at least 2.8 % above 10 kHz in every sample, and at fast_hot code 63 at least 2.6 % below, so neither end of the range runs out over mismatch, and the array was not widened. The crossings need codes 12 to 60, inside the same range. The largest Q, 5.461 in one slow_cold sample, is within the 4.5 to 5.5 of the Q row.
