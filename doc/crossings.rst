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
     - 11.0 dB
     - 14.1 dB
   * - gain_step, over every pair of codes
     - 8.5 to 11.5 dB
     - 9.8 to 11.3 dB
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
     - -4.5 dB (codes 4 and 7, see below; -7.7 dB at code 0)
     - -7.5 dB
     - -6.8 dB
     - -9.4 dB
   * - k_hg, k_lg
     - above 1
     - 3.1, 12.0
     - 3.0, 12.5
     - 3.3, 14.7
     - 2.6, 9.8
   * - nf_hg, best code
     - at most 4.0 dB
     - 2.72 dB
     - 3.58 dB
     - 3.84 dB
     - 2.35 dB
   * - headroom, codes 4 and 7, both modes
     - at least 50 mV
     - 70 mV
     - 36 mV (M1)
     - 58 mV
     - 69 mV (drift 0.021 mV)
   * - fb_stability
     - at least 45 deg
     - 63 deg
     - 66 deg
     - 70 deg
     - 52 deg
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
  "Servo operating point at the crossings"), and code 7 now gives 15.2 dB.
- At ss_cold_bcs the sp bench lands on the same fallback in LG at codes 4 and 7, where S11 reads -4.5 dB.
  A transient from that state returns to the normal point. Weaker diodes (1 x 4 um) avoid it but fail DRC.
  This is open.
- At ff_cold_wcs the op bench's drift of 0.100 mV at its 0.1 mV limit came from the servo output after the
  switch from LG to HG. With the clamps and M4's gate resistor halved it is 0.021 mV.
- At ff_hot_low M1 carries 10 % more current than at tt while d1 keeps its level, so M1 keeps 36 mV. d1
  cannot rise, because the feed of M2's gate line (PB2) has 59 mV at ss_hot.
- S11 misses in LG at all but ff_cold_wcs, and in HG at ff_hot_low and ss_hot_bcs, as on the corners of CI
  (doc/failures.rst, "Input match on the extracted pair").
