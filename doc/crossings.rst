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
     - 9.6 dB (code 4; 12.4 dB at code 0, 13.0 dB at code 7)
     - 11.9 dB
     - 11.1 dB
     - 14.0 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 7.3 to 11.2 dB (code 4)
     - 9.1 to 10.4 dB
     - 9.7 to 11.1 dB
     - 9.4 to 10.9 dB
   * - s11_hg
     - at most -9 dB
     - -10.3 dB
     - -8.6 dB
     - -8.3 dB
     - -11.6 dB
   * - s11_lg
     - at most -9 dB
     - -4.5 dB (code 4; -7.9 dB at codes 0 and 7)
     - -7.7 dB
     - -7.0 dB
     - -9.8 dB
   * - k_hg, k_lg
     - above 1
     - 3.0, 11.1
     - 3.0, 12.5
     - 3.3, 14.6
     - 2.6, 9.7
   * - nf_hg, best code
     - at most 4.0 dB
     - 2.71 dB
     - 3.53 dB
     - 3.79 dB
     - 2.34 dB
   * - headroom, codes 4 and 7, both modes
     - at least 50 mV
     - 72.4 mV
     - 46.8 mV (M4, code 7; M1 62.5 mV)
     - 64.8 mV
     - no value (drift 0.170 mV)
   * - fb_stability
     - at least 45 deg
     - 59 deg
     - 58 deg
     - 63 deg
     - 50 deg
   * - servo_stability
     - at least 45 deg
     - 65 deg
     - 70 deg
     - 64 deg
     - 71 deg

Misses
------

Both loops keep their margins and NF stays below 4 dB at every crossing. The misses are listed in
`signoff/pending` under `crossings`; gain_hg, s11_hg and s11_lg are listed as rows of their own.

- At ss_cold_bcs the ac and sp benches find a second DC solution at code 4, with the servo at its lower
  rail, so M4 and its cascode leave saturation. The HG gain at 2.5 GHz falls to 9.6 dB and S11 in LG to
  -4.5 dB, while codes 0 and 7 are normal. The op bench reaches each code from the settled state of the one
  before and finds 72.4 mV of headroom. Before M2 was widened the same solution was found at code 7
  instead. This is open.
- At ff_cold_wcs the op bench finds a drift of 0.170 mV at the servo output over the last 5 us of the HG
  state at code 7, above its limit of 0.1 mV, so it reports no operating point. This is open.
- At ff_hot_low M1 keeps 62.5 mV since M2 was widened (doc/failures.rst, "Input device headroom at fast,
  hot and low supply"). The row is now set by M4 at code 7, which keeps 46.8 mV in LG and 48.2 mV in HG,
  because its cascode gate line is bound by its feed PB3 at ss_hot in the same way. This is open.
- S11 misses in LG at all but ff_cold_wcs, and in HG at ff_hot_low and ss_hot_bcs, as on the corners of CI
  (doc/failures.rst, "Input match on the extracted pair").
