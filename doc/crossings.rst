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
   * - ff_hot_low_bcs
     - ff
     - 1.14 V
     - 90 C
     - bcs
   * - ff_hot_high_bcs
     - ff
     - 1.26 V
     - 90 C
     - bcs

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
     - ff_hot_low_bcs
     - ff_hot_high_bcs
   * - gain_hg
     - at least 14 dB
     - 12.91 dB
     - 12.37 dB
     - 11.49 dB
     - 14.69 dB
     - 12.11 dB
     - 12.61 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 9.33 to 10.56 dB
     - 9.10 to 9.91 dB
     - 9.14 to 10.29 dB
     - 9.52 to 10.51 dB
     - 9.05 to 9.91 dB
     - 9.15 to 10.09 dB
   * - s11_hg
     - at most -9 dB
     - -11.67 dB
     - -10.18 dB
     - -9.38 dB
     - -12.78 dB
     - -9.92 dB
     - -10.57 dB
   * - s11_lg
     - at most -9 dB
     - -9.80 dB
     - -10.08 dB
     - -9.30 dB
     - -9.98 dB
     - -9.52 dB
     - -9.65 dB
   * - k_hg, k_lg
     - above 1
     - 3.26, 5.00
     - 3.24, 8.51
     - 3.35, 6.62
     - 3.03, 6.58
     - 3.33, 6.95
     - 3.30, 6.21
   * - nf_hg, best code
     - at most 4.0 dB
     - 2.85 dB
     - 3.71 dB
     - 3.96 dB
     - 2.46 dB
     - 3.88 dB
     - 3.81 dB
   * - headroom, codes 4 and 7, both modes
     - at least 50 mV
     - 69 mV
     - 45 mV (M4A, code 7)
     - 61 mV
     - 75 mV
     - 34 mV (M4A, code 7)
     - 42 mV (M4A, code 7)
   * - fb_stability
     - at least 45 deg
     - 67 deg
     - 70 deg
     - 73 deg
     - 60 deg
     - 74 deg
     - not judged
   * - servo_stability
     - at least 45 deg
     - 49 deg
     - 53 deg
     - 46 deg
     - 59 deg
     - 48 deg
     - not judged

The best code is 7 at every crossing.

Misses
------

The crossings meet the noise, match, stability and step rows. Row gain_hg misses at all but ff_cold_wcs and
is listed as a row of its own. The other misses stand in `signoff/pending` under `crossings`.

- M4A keeps less than 50 mV of V_DS - V_DSsat at code 7 at the three fast, hot corners at 1.14 V or bcs
  passives. Its drain is vcas4 less the V_GS of its cascode, and the feed PB3 of the cascode gate line has
  52 mV at ss_hot, so vcas4 cannot rise. Five attempts are recorded in doc/failures.rst, "Feed-forward device
  headroom at fast, hot and low supply". This is open.
- At ff_hot_high_bcs the loop bench does not judge either loop. The servo's inputs sit 10.1 to 12.2 mV apart
  in HG at codes 0 and 4 and in LG at code 0, over the bench's 10 mV, because the servo amplifier's output
  PMOS is near triode at the low codes there. Its margins, had the operating point been trusted, are 72 deg
  for the feedback loop and 48.5 deg for the servo. The pair before the level shift of the servo output
  (doc/failures.rst, "Noise figure at fast and hot corners with bcs passives") sat 12.6 mV apart there.
- At ss_cold_bcs an earlier pair landed on ngspice's pseudo-transient fallback with the servo at its lower
  rail. The start-up clamps across the servo filter mend it (doc/failures.rst, "Servo operating point at the
  crossings"), and every code of every bench now converges to the normal point.
