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
     - 13.8 dB
     - 13.0 dB
     - 12.4 dB
     - 15.1 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 9.1 to 10.8 dB
     - 8.2 to 10.2 dB
     - 9.1 to 10.6 dB
     - 8.3 to 10.7 dB
   * - s11_hg
     - at most -9 dB
     - -14.4 dB
     - -11.4 dB
     - -11.1 dB
     - -15.4 dB
   * - s11_lg
     - at most -9 dB
     - -9.7 dB
     - -9.3 dB
     - -8.5 dB
     - -11.7 dB
   * - k_hg, k_lg
     - above 1
     - 2.7, 9.8
     - 2.7, 10.3
     - 3.0, 11.8
     - 2.3, 7.8
   * - nf_hg, best code
     - at most 4.0 dB
     - 2.99 dB
     - 3.79 dB
     - 4.07 dB
     - 2.61 dB
   * - headroom
     - at least 50 mV
     - 46 mV (M4)
     - -12 mV (M1's replica cascode)
     - 32 mV (M4)
     - 52 mV
   * - fb_stability
     - at least 45 deg
     - 60 deg
     - 60 deg
     - 65 deg
     - 52 deg
   * - servo_stability
     - at least 45 deg
     - 73 deg
     - 77 deg
     - 72 deg
     - 77 deg

Misses
------

Every block keeps working at the crossings: both loops keep their margins, the servo stays in regulation and
the gain step keeps its sense. The misses are listed in `signoff/pending` under `crossings`.

- The cascode drains d1 and d4 are set by a bench-current drop across rppd, so bcs passives lower them by
  about 25 mV. At ss_hot_bcs M1 and M4 keep 39 and 32 mV, and at ss_cold_bcs M4 keeps 46 mV. Their feeds
  already use the room left at ss_hot with wcs passives, so a drain bias that follows V_DSsat rather than
  I times rppd is needed.
- At ff_hot_low the gate of M1's replica (the M1 V_GS, 0.48 V) no longer covers the replica's M1 and
  cascode, and the cascode runs 12 mV inside triode.
- With bcs passives R_L falls, so A, the gain (12.4 dB) and the LG match (-8.5 dB) fall and NF rises to
  4.07 dB at ss_hot_bcs.
- The gain step reaches 8.2 dB at ff_hot_low between HG at code 0 and LG at code 7.
