Crossing corners
================

The sign-off corners move process, passives, supply and temperature together.
The ss corner pairs slow transistors with slow passives, the low supplies and 125 C, and ff pairs fast transistors with fast passives, the high supplies and -40 C.
The ranges of the specification also allow the crossings of these extremes.
Each block's shortest testbench is run once at four crossing corners, outside CI, before the corners count as closed.

Configuration
-------------

``benches/crossings.toml`` includes the sign-off configuration, so the cells, testbenches and rows are those of sign-off, and adds the four corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - res
     - cap
     - hbt
     - vdd (V)
     - vcc (V)
     - Temperature (C)
   * - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 1.14
     - 2.375
     - -40
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 1.14
     - 2.375
     - 125
   * - slow_transistors_fast_passives
     - ss
     - bcs
     - bcs
     - wcs
     - 1.14
     - 2.375
     - 27
   * - fast_transistors_slow_passives
     - ff
     - wcs
     - wcs
     - bcs
     - 1.26
     - 2.625
     - 27

The testbenches are ring, tuning, pump, divider, tspc_start, cml2cmos_off, powerup, preset and standby.
The drift testbench is a temperature run already and is not repeated, and lock, loop and logic are not run.
Rows whose ``at`` sets the temperature or vcc keep it, so tspc_start runs at -40 and 125 C, and cml2cmos_off and standby also at vcc 2.625 V, on each corner's process and passives.
No mismatch samples are drawn (``--samples 0``), so the ring's figures are those without mismatch.

The run is started with::

   make crossings

It runs three testbenches at a time, each as ``signoff sim benches/crossings.toml BENCH --corner ... --samples 0 -j 1``, with its own folder ``build/signoff/crossings_BENCH`` and log ``build/signoff/crossings_BENCH.log``.
Every folder keeps ``spec/table.md``, ``spec/values.csv`` and the deck and log of each run.
The target fails when any testbench fails or misses a row.
The divider takes 13 to 21 minutes a corner, far longer than the others, so its four corners can also be run side by side, each by the same command with one corner and its own folder (``build/signoff/crossings_divider_CORNER``).

Results
-------

Every figure comes from the schematic.
The figures were made by ``make crossings``, started on commit 623ac9b with uncommitted changes in the working tree.
Every file that these testbenches read already matched commit 10212b2, except the divider testbench and SPICE level, which changed during the run.
The divider was therefore run again on 10212b2, one corner a run, with the working tree holding the uncommitted crossing configuration, and its figures below come from those runs.

A figure whose row has ``at`` shows the worse value of -40 and 125 C.
The ring's rows are judged on 20 mismatch samples, so its values without mismatch are compared with their limits for reference only.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - slow_cold
     - fast_hot_low
     - slow_transistors_fast_passives
     - fast_transistors_slow_passives
     - Limit
     - Holds
   * - ring
     - ``f_ghz``
     - 2.5071
     - 2.5035
     - 2.5037
     - 2.5026
     -
     -
   * - ring
     - ``band_code``
     - 11
     - 5
     - 7
     - 11
     -
     -
   * - ring
     - ``vctrl_v``
     - 0.686
     - 0.624
     - 0.553
     - 0.560
     -
     -
   * - ring
     - ``spacing_error_ps``
     - 0.027
     - 0.017
     - 0.024
     - 0.024
     - at most 4 (3 sigma of 20 samples)
     - yes, without mismatch
   * - ring
     - ``duty_min_pct``
     - 50.000
     - 50.001
     - 50.000
     - 50.000
     - at least 48 (3 sigma of 20 samples)
     - yes, without mismatch
   * - ring
     - ``duty_max_pct``
     - 50.002
     - 50.002
     - 50.001
     - 50.002
     - at most 52 (3 sigma of 20 samples)
     - yes, without mismatch
   * - ring
     - ``vce_max_v``
     - 1.246
     - 1.376
     - 1.289
     - 1.520
     -
     -
   * - tuning
     - ``fmin_ghz``
     - 1.224
     - 1.804
     - 1.638
     - 1.338
     - at most 2.3
     - yes
   * - tuning
     - ``fmax_ghz``
     - 3.364
     - 4.725
     - 4.333
     - 3.648
     - at least 2.7
     - yes
   * - tuning
     - ``overlap_min_pct``
     - 3.10
     - 2.80
     - 3.71
     - 2.81
     - at least 0.5
     - yes
   * - tuning
     - ``vce_max_v``
     - 1.267
     - 1.391
     - 1.303
     - 1.520
     - at most 1.6
     - yes
   * - tuning
     - ``vdd_pushing_mhzv``
     - 112.7
     - 75.6
     - 102.8
     - 53.5
     - at most 8
     - no, at all four
   * - pump
     - ``icp_up_ua``
     - 42.3
     - 91.5
     - 66.4
     - 57.0
     -
     -
   * - pump
     - ``match_max_pct``
     - 0.012
     - 0.624
     - 0.243
     - 0.205
     - at most 2
     - yes
   * - pump
     - ``offset_max_ps``
     - 7.96
     - 8.38
     - 8.26
     - 1.96
     - at most 10
     - yes
   * - pump
     - ``reset_charge_fc``
     - 0.468
     - 0.523
     - 0.416
     - 0.009
     - at most 1
     - yes
   * - pump
     - ``deadzone_error_pct``
     - 25.1
     - 10.2
     - 12.3
     - 19.1
     -
     -
   * - divider
     - ``fdiv_min_ghz``
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - at most 1.2
     - yes
   * - divider
     - ``fdiv_max_ghz``
     - 3
     - 4.2
     - 3
     - 4.2
     - at least 3.8
     - no, at slow_cold, slow_transistors_fast_passives
   * - divider
     - ``fb_mhz``
     - 156.25
     - 156.25
     - 156.25
     - 156.25
     -
     -
   * - divider
     - ``clk_duty_pct``
     - 50.68
     - 50.41
     - 50.62
     - 50.56
     -
     -
   * - divider
     - ``vce_max_v``
     - 1.615
     - 1.730
     - 1.674
     - 1.970
     -
     -
   * - tspc_start
     - ``first_edge_min_cycles``
     - 8
     - 8
     - 8
     - 8
     - at least 8
     - yes
   * - tspc_start
     - ``first_edge_max_cycles``
     - 8
     - 8
     - 8
     - 8
     - at most 8
     - yes
   * - cml2cmos_off
     - ``lv_gate_max_v``
     - 1.1400009
     - 1.1400004
     - 1.1400009
     - 1.2600003
     - at most 1.26
     - no, at fast_transistors_slow_passives
   * - powerup
     - ``start_max_ns``
     - 90.3
     - no value
     - 131.8
     - 80.7
     - at most 200
     - not measured at fast_hot_low
   * - powerup
     - ``vce_max_v``
     - 1.140
     - no value
     - 1.147
     - 1.006
     - at most 1.6
     - not measured at fast_hot_low
   * - preset
     - ``tap_low_v``
     - 0.4233
     - 0.4311
     - 0.4321
     - 0.4245
     - at least 0.4
     - yes
   * - preset
     - ``tap_high_v``
     - 0.7602
     - 0.7714
     - 0.7733
     - 0.7605
     - at most 0.8
     - yes
   * - preset
     - ``offset_max_mv``
     - 10.73
     - 1.29
     - 2.61
     - 0.56
     -
     -
   * - preset
     - ``delay_max_ns``
     - 721.1
     - 21.8
     - 28.9
     - 24.7
     -
     -
   * - preset
     - ``hold_error_mv``
     - 12.71
     - 10.56
     - 7.36
     - 15.82
     -
     -
   * - preset
     - ``settle_from_zero_us``
     - 2.69
     - 2.03
     - 2.15
     - 2.55
     -
     -
   * - preset
     - ``vmid_supply_mv_per_v``
     - 45.32
     - 12.06
     - 6.25
     - 2.55
     -
     -
   * - standby
     - ``vce_max_v``
     - 0.308
     - 0.266
     - 0.313
     - 0.268
     - at most 1.6
     - yes
   * - standby
     - ``lv_gate_over_vdd_mv``
     - 0
     - 0
     - 0
     - 0
     - at most 0
     - yes

Failures
--------

The rows below failed or were missed at a crossing.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Row
     - Crossing
     - Result
   * - divider
     - divider_high
     - slow_cold, slow_transistors_fast_passives
     - ``fdiv_max_ghz`` is 3 GHz against at least 3.8 GHz. At 3.5 GHz ``fb`` makes fewer than two rising edges after 40 ns (``meas tran rise2 when v(fb)=0.57 rise=2 td=40n failed``), so the chain stops dividing between 3 and 3.5 GHz when slow transistors meet -40 C or fast passives.
   * - powerup
     - bias_start, bias_powerup_vce
     - fast_hot_low
     - Not measured. The 2 ns supply ramp stops with ``doAnalyses: TRAN: Timestep too small; time = 3.58819e-08, timestep = 6.25e-22: trouble with xbias.xq2``, and the testbench prints no figure.
   * - tuning
     - vdd_pushing
     - all four
     - 53.5 to 112.7 MHz/V against at most 8 MHz/V. The row is also missed at tt, ss and ff and is listed.
   * - cml2cmos_off
     - cml2cmos_lv_gate
     - fast_transistors_slow_passives
     - 1.2600003 V against at most 1.26 V at -40 C. The gates tied to vdd sit 0.3 uV over the 1.26 V supply, as at ff, where the row is listed.

``make crossings`` therefore exits non-zero.
Three figures that no row covers stand out:

- The divider's largest npn13G2 collector-emitter voltage (``vce_max_v``, taken over the whole transient from the supply ramp on) is 1.615 to 1.970 V at every crossing, above the kit's 1.6 V.
- The pump current runs from 42.3 uA (slow_cold) to 91.5 uA (fast_hot_low). The loop testbench, which turns it into phase margin and bandwidth, is not run at the crossings.
- At slow_cold the preset comparator's offset is 10.73 mV, almost half a 22.5 mV tap, and it takes 721 ns to answer a 15 mV step, against at most 2.61 mV and 28.9 ns at the other crossings.
