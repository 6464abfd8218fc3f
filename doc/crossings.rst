Crossings
=========

The corners of CI pair slow transistors with wcs passives and fast ones with bcs. The specification's ranges
also allow the crossings below, which `make crossings` runs from `crossings/lna_crossings.toml` with the
short benches (ac, sp, noise, op and loop) and their rows. CI does not run them. The figures below are from
`make crossings` on the extracted pair (the merged netlist of `make extracted`) as committed with this
document, at mid-code where a bench runs one code and as the worst over its codes otherwise.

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
     - 7.8 dB (code 7; 12.8 dB at mid-code)
     - 11.9 dB
     - 11.0 dB
     - 14.1 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 5.2 to 11.3 dB (code 7)
     - 9.2 to 10.5 dB
     - 9.7 to 11.2 dB
     - 9.5 to 11.0 dB
   * - s11_hg
     - at most -9 dB
     - -10.2 dB
     - -8.4 dB
     - -8.1 dB
     - -11.6 dB
   * - s11_lg
     - at most -9 dB
     - -7.7 dB
     - -7.5 dB
     - -6.8 dB
     - -9.4 dB
   * - k_hg, k_lg
     - above 1
     - 3.1, 11.3
     - 3.0, 12.5
     - 3.3, 14.7
     - 2.6, 9.8
   * - nf_hg, best code
     - at most 4.0 dB
     - 2.72 dB
     - 3.58 dB
     - 3.84 dB
     - 2.34 dB
   * - headroom, codes 4 and 7, both modes
     - at least 50 mV
     - 70 mV
     - 36 mV (M1)
     - 58 mV
     - no value (drift 0.100 mV)
   * - fb_stability
     - at least 45 deg
     - 60 deg
     - 60 deg
     - 64 deg
     - 52 deg
   * - servo_stability
     - at least 45 deg
     - 65 deg
     - 70 deg
     - 64 deg
     - 72 deg

Misses
------

Both loops keep their margins and NF stays below 4 dB at every crossing. The misses are listed in
`signoff/pending` under `crossings`; gain_hg, s11_hg and s11_lg are listed as rows of their own.

- At ss_cold_bcs the ac bench's operating point at code 7 in HG has the servo at its lower rail (its output
  at 0.9 mV, out at 0.16 V), so M4 and its cascode leave saturation and the gain at 1.5 GHz falls from 15.2
  to 10.1 dB. The op bench reaches code 7 from the settled state of code 4 and finds out at 0.57 V with 70 mV
  of headroom, so the circuit has a second DC solution there, which the ac bench's solver finds when it
  starts at code 7. Codes 0 to 6 are normal. This is open.
- At ff_cold_wcs the op bench found a drift of 0.100 mV over the last 5 us of a state, at its limit of
  0.1 mV, so it reported no operating point. This is open.
- At ff_hot_low M1 carries 10 % more current than at tt while d1 keeps its level, so M1 keeps 36 mV. d1
  cannot rise, because the feed of M2's gate line (PB2) has 59 mV at ss_hot.
- S11 misses in LG at all but ff_cold_wcs, and in HG at ff_hot_low and ss_hot_bcs, as on the corners of CI
  (doc/failures.rst, "Input match on the extracted pair").
