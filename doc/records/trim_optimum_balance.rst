Trim optimum: the balance on the extracted pair
===============================================

Record of attempts 1 and 2 on rows trim_centre and trim_centre_mismatch (doc/failures.rst, "Trim optimum at
the end of the range"): why NF falls with every code once I5 sits at 0.62 mA.

The analysis of attempt 2 held that M4's own noise outweighs the cancelling balance inside the range. In the
reduced half-circuit of the second review (W4), with I5 at 0.42 mA, a test current at d1 had cancelled best
near 0.65 of the code-4 current. The extracted pair does not bear that out. Each device's contribution to
the noise factor, as a percentage of the source's noise (both halves, tt), shows what moves with the code:

.. list-table::
   :header-rows: 1

   * - contribution
     - 0.8 GHz, codes 0, 4, 7
     - 2.5 GHz, codes 0, 4, 7
   * - M4
     - 36.7, 37.0, 37.2
     - 24.8, 25.0, 25.2
   * - M1, its bleed and M2
     - 5.5, 5.1, 5.0
     - 25.6, 22.8, 21.3
   * - injector JA, JB, their resistors and switch
     - 28.3, 27.2, 26.5
     - 21.3, 20.1, 19.3
   * - adder M5 and its sink
     - 9.4, 8.5, 8.0
     - 8.1, 7.3, 6.8
   * - others (R_F, M3, its sink, M4C and the rest)
     - 22.9, 22.9, 22.9
     - 29.0, 28.3, 28.0
   * - NF
     - 3.07, 3.03, 3.00 dB
     - 3.20, 3.09, 3.02 dB

As shares of the output noise, M4 makes 18.1 to 18.6 % at 0.8 GHz, 15.3 to 15.9 % at 1.5 GHz and 11.9 to
12.6 % at 2.5 GHz over codes 0 to 7, and M1 makes 2.0 to 1.8 %, 4.3 to 3.7 % and 8.3 to 7.1 %. M4's own
contribution is flat. The noise on out (injector and adder) falls as the gain rises with gm4, and M1 stays
under-cancelled at 2.5 GHz, where the worst NF lies at every code. M1's contribution at 0.8 GHz is least near
7 mA, close to code 7, while at 2.5 GHz it still falls at 10.5 mA, so the balance at the band edge lies far
above the range.
