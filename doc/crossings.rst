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
     - 12.4 dB (12.8 dB at mid-code)
     - 11.9 dB
     - 11.1 dB
     - 14.0 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 9.8 to 11.2 dB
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
     - -7.9 dB
     - -7.7 dB
     - -7.0 dB
     - -9.8 dB
   * - k_hg, k_lg
     - above 1
     - 3.0, 11.8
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
     - 72 mV
     - 47 mV (M4, code 7)
     - 65 mV
     - 77 mV (drift 0.025 mV)
   * - fb_stability
     - at least 45 deg
     - 60 deg
     - 63 deg
     - 67 deg
     - 50 deg
   * - servo_stability
     - at least 45 deg
     - 67 deg
     - 68 deg
     - 65 deg
     - 73 deg

Misses
------

Both loops keep their margins and NF stays below 4 dB at every crossing. The misses are listed in
`signoff/pending` under `crossings`; gain_hg, s11_hg and s11_lg are listed as rows of their own.

- At ss_cold_bcs the ac bench's operating point at code 7 in HG had the servo at its lower rail (out at
  0.16 V, gain at 1.5 GHz 10.1 dB instead of 15.2 dB). It was the end state of ngspice's pseudo-transient
  fallback, not a DC solution. The start-up clamps across the servo filter mend it (doc/failures.rst,
  "Servo operating point at the crossings"). With the clamps alone the sp bench still landed on the same
  fallback in LG at codes 4 and 7 (S11 -4.5 dB); with the wider cascode M2 as well, every code of both
  benches converges to the normal point.
- At ff_cold_wcs the op bench's drift of 0.100 mV at its 0.1 mV limit came from the servo output after the
  switch from LG to HG. With the clamps and M4's gate resistor halved it is 0.025 mV.
- At ff_hot_low M1 kept 36 mV because d1 could not rise with M1's V_DSsat. The wider cascode M2 gives M1
  62 mV there (doc/failures.rst, "Input device headroom at fast, hot and low supply"). The least device is now
  M4 at code 7, with 47 mV in LG and 48 mV in HG. Its cascode's gate line is held the same way, by the feed
  PB3, which has 52 mV at ss_hot, and widening M4's cascode would add capacitance on out, which already sets
  the band-edge gain. Five attempts on scratch edits of the extracted pair are recorded in doc/failures.rst,
  "Feed-forward device headroom at fast, hot and low supply". This is open.
- S11 misses in LG at all but ff_cold_wcs, and in HG at ff_hot_low and ss_hot_bcs, as on the corners of CI
  (doc/failures.rst, "Input match on the extracted pair").
