Crossings
=========

The three sign-off corners put slow devices with slow passives and fast devices with
fast passives. The specification's ranges also allow the other combinations, so the
shortest bench of each block was run once outside CI at four crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and MIM
   * - ff_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
   * - ss_hot_wcs
     - ss
     - 3.0 V
     - 125 C
     - wcs

The crossings are the extra corners of ``bench/crossings.toml``, which includes the
sign-off configuration. ``make crossings`` runs loop, comp_delay, vwc_delay, fullscale
and startup at all four, once with the extracted core (``build/crossings``) and once on
the schematic (``build/crossings_schematic``), with no mismatch samples.

Results
-------

Each cell gives the schematic figure first and the extracted one second. The loop delay
is taken at 8 uA, where the ramp slope is about 0.8 mV/ns.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure (bench)
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot_wcs
   * - Frequency at 0.8 V (kHz), 300 to 500 (fullscale)
     - 466.50 / 463.04
     - 481.56 / 477.94
     - 314.96 / 312.90
     - 313.91 / 311.97
   * - fout_core frequency (kHz) (fullscale)
     - 466.50 / 463.04
     - 481.56 / 477.94
     - 314.96 / 312.90
     - 313.91 / 311.97
   * - fout_core high level (V) (fullscale)
     - 1.08 / 1.08
     - 1.08 / 1.08
     - 1.32 / 1.32
     - 1.08 / 1.08
   * - Duty cycle at 0.8 V (%), 45 to 55 (fullscale)
     - 50.14 / 50.09
     - 50.11 / 50.06
     - 50.13 / 50.08
     - 50.11 / 50.08
   * - Supply current at 0.8 V (uA) (fullscale)
     - 215.8 / 215.8
     - 215.0 / 215.0
     - 215.4 / 215.4
     - 204.1 / 204.1
   * - Phase margin at 0.1 V (deg), at least 55 (loop)
     - 65.0 / 62.7
     - 69.6 / 66.9
     - 73.4 / 70.9
     - 72.7 / 70.0
   * - Phase margin at 0.8 V (deg), at least 55 (loop)
     - 69.8 / 68.0
     - 77.0 / 75.0
     - 80.1 / 78.0
     - 78.6 / 76.3
   * - First full period after release (us), at most 60 (startup)
     - 25.2 / 25.4
     - 24.5 / 24.7
     - 37.3 / 37.5
     - 37.6 / 37.8
   * - Comparator delay, comp_n (ns) (comp_delay)
     - 6.40 / 6.40
     - 4.84 / 4.84
     - 6.39 / 6.39
     - 6.86 / 6.86
   * - Comparator delay, comp_p (ns) (comp_delay)
     - 5.14 / 5.14
     - 4.54 / 4.54
     - 4.66 / 4.66
     - 5.91 / 5.91
   * - Loop delay at 8 uA, top (ns) (vwc_delay)
     - 9.88 / 10.82
     - 8.39 / 10.28
     - 9.92 / 10.19
     - 11.51 / 13.09
   * - Loop delay at 8 uA, bottom (ns) (vwc_delay)
     - 9.29 / 9.31
     - 8.29 / 8.32
     - 8.97 / 8.98
     - 10.86 / 10.89
   * - Loop delay at 1 uA, top (ns) (vwc_delay)
     - 15.73 / 17.59
     - 17.66 / 31.74
     - 14.28 / 14.63
     - 21.26 / 28.39

The extracted figures come from ``make crossings`` on the netlists and layouts of commit
e804ce1, before the trim (vfc_vtoi and vfc_cdc extracted from their layouts with
capacitance only, the other blocks schematic), and the schematic figures from the second
half of the same command. They are stale: the trim array, the new Cf, vfc_trim, the
simulator settings and the reset path through vfc_trim came later, and the crossings are
run again once, on the whole macro.

Every crossing meets the rows that its benches carry, on the schematic and on the
extracted core. The lowest full scale is 311.97 kHz at ss_hot_wcs, extracted, 4% above
the 300 kHz limit and above the 305 kHz below which R0 would be re-centred, so R0 was
not changed. The highest is 477.94 kHz at ss_cold_bcs, where the fast passives outweigh
the slow devices. The least phase margin is 62.7 degrees at ff_hot_low and 0.1 V,
extracted, and the longest first period 37.8 us at ss_hot_wcs. The longest loop delay
at 8 uA is 13.1 ns at ss_hot_wcs, extracted, inside the 16 ns of the error budget.
fout_core follows fout at every crossing, with its high level at vdd_core.

At 1 uA the extracted top delay at ss_cold_bcs reads 31.7 ns against 17.7 ns on the
schematic. The difference is 14.1, 7.5, 3.7 and 1.9 ns at 1, 2, 4 and 8 uA, so it scales
as 1/I: it acts as a fixed charge of 17 to 19 fC at each top reversal on 10 pF, or 1.7
to 1.9 mV of window, which in the period equation changes the gain and not the
linearity. Its source inside the extracted vfc_cdc was not isolated. The same scaling,
smaller, shows at ss_hot_wcs (7.1 ns at 1 uA, 1.6 ns at 8 uA).

Trim at the slowest and the fastest crossing
--------------------------------------------

The trim must reach 400 kHz at 0.8 V at the crossing with the lowest frequency and at
the one with the highest. The slowest is ss_hot_wcs. The fastest is a fifth crossing,
ff_cold_bcs (ff, 3.6 V, -40 C, bcs passives, vdd_core 1.32 V), which puts fast devices,
fast passives and the lowest rppd of the cold end together. ``make crossings`` runs
trim_range and trim there, with vfc_vtoi, vfc_cdc and vfc_trim extracted; fullscale was
run in the same command (``signoff sim bench/crossings.toml trim_range trim fullscale
--corner ss_hot_wcs,ff_cold_bcs --samples 0``) on commit 774b838's netlists and layouts.

.. list-table::
   :header-rows: 1

   * - Figure (bench), limit
     - ss_hot_wcs
     - ff_cold_bcs
   * - Frequency at 0.8 V, code 64 (kHz), 300 to 500 (fullscale)
     - 314.88
     - 481.10
   * - f at code 0 (kHz), at least 412 (trim_range)
     - 436.81
     - 665.65
   * - f at code 127 (kHz), at most 388 (trim_range)
     - 248.11
     - 379.98
   * - Code found (trim)
     - 14
     - 110
   * - Trimmed f against 400 kHz (%), within ±0.5 (trim)
     - +0.158
     - +0.051
   * - Step from code 63 to 64 (%), 0 to 1 (trim)
     - 0.614
     - 0.647
   * - Supply current at 0.8 V (uA) (fullscale)
     - 204.1
     - 230.8

Every trim row holds at both. The reach is least at code 127 at ff_cold_bcs, 2.1% below
its 388 kHz bound, and at code 0 at ss_hot_wcs, 6.0% above its 412 kHz bound. The code-64
frequency at ss_hot_wcs, 314.88 kHz, is 0.9 kHz above the 311.97 kHz of the same crossing
before the trim, because Cf was set to bring code 64 back to its centre; ff_cold_bcs, at
481.10 kHz, is now the highest frequency of any corner or crossing, 3.8% under the
500 kHz limit.
