Crossings
=========

The corners of CI pair slow transistors with wcs passives and fast ones with bcs. The specification's ranges
also allow the crossings below, which `make crossings` runs from `crossings/lna_crossings.toml` with the
short benches (ac, sp, noise, op and loop) and their rows. CI does not run them. The figures below are from
`make crossings` on the schematic as committed with this document, at mid-code where a bench runs one code
and as the worst over its codes otherwise.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - passives
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -30 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 90 C
     - typical
   * - ss_hot_bcs
     - ss
     - 1.14 V
     - 90 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -30 C
     - wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - gain_hg
     - at least 14 dB
     - 13.6 dB
     - 13.0 dB
     - 12.3 dB
     - 15.1 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 9.4 to 10.9 dB
     - 8.8 to 10.1 dB
     - 9.3 to 10.7 dB
     - 9.1 to 10.5 dB
   * - s11_hg
     - at most -9 dB
     - -14.4 dB
     - -11.5 dB
     - -11.4 dB
     - -15.5 dB
   * - s11_lg
     - at most -9 dB
     - -9.9 dB
     - -9.6 dB
     - -8.8 dB
     - -12.0 dB
   * - k_hg, k_lg
     - above 1
     - 3.0, 10.9
     - 2.9, 11.2
     - 3.2, 12.7
     - 2.5, 8.8
   * - nf_hg, best code
     - at most 4.0 dB
     - 2.71 dB
     - 3.48 dB
     - 3.74 dB
     - 2.33 dB
   * - headroom, codes 4 and 7, both modes
     - at least 50 mV
     - 70 mV
     - 36 mV (M1)
     - 58 mV
     - 69 mV
   * - fb_stability
     - at least 45 deg
     - 59 deg
     - 59 deg
     - 63 deg
     - 51 deg
   * - servo_stability
     - at least 45 deg
     - 72 deg
     - 77 deg
     - 71 deg
     - 77 deg

Misses
------

Every block keeps working at the crossings: both loops keep their margins, the servo stays in regulation,
the gain step stays inside its window and NF below 4 dB. The misses are listed in `signoff/pending` under
`crossings`, and gain_hg is listed as a row of its own.

- At ff_hot_low M1 carries 10 % more current than at tt while d1 keeps its level, so M1 keeps 36 mV. d1
  cannot rise, because the feed of M2's gate line has 59 mV at ss_hot.
- With bcs passives R_L falls, so A and the LG match fall: S11 in LG is -8.8 dB at ss_hot_bcs.
- The HG gain at 2.5 GHz misses at three of the four crossings, like at tt and ss_hot (signoff/pending).
