Trim optimum: gm5, I4 and the adder phase
=========================================

Record of attempts 3 to 5 on rows trim_centre and trim_centre_mismatch (doc/failures.rst, "Trim optimum at
the end of the range"), edits of the extracted netlist in a copy of the noise bench.

Attempt 3 moved M1's balance at 0.8 GHz below the range (its contribution then rises with the code), but
the falling noise of the injector and the adder outweighs it, so NF still fell at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - I5 at 0.47 mA, codes 0, 4, 7
     - M5 at 40 um, codes 0, 4, 7
   * - tt
     - 3.296, 3.251, 3.229 dB
     - 3.246, 3.176, 3.153 dB
   * - ss_cold
     - 2.633, 2.585, 2.566 dB
     - 2.644, 2.545, 2.504 dB
   * - ss_hot
     - 3.741, 3.611, 3.547 dB
     - 3.752, 3.622, 3.548 dB
   * - ff_cold
     - 2.971, 2.941, 2.929 dB
     - 2.884, 2.854, 2.841 dB

In attempt 4 NF keeps falling until M4 leaves saturation, and its least value lies where M4 keeps less than
the 50 mV of row headroom at every corner. At code 7 M4 keeps 71 mV at tt, 90 mV at ss_cold, 83 mV at ss_hot
and 57 mV at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - I4 per half
     - NF
     - M4, V_DS - V_DSsat
     - supply power
   * - tt
     - 7.97, 8.84, 9.69, 10.51 mA
     - 2.983, 2.975, 2.977, 2.987 dB
     - 53, 36, 21, 6 mV
     - 30.7, 32.9, 34.9, 36.9 mW
   * - ss_cold
     - 7.14, 7.94, 8.73, 9.49 mA
     - 2.394, 2.347, 2.336, 2.340 dB
     - 73, 57, 42, 28 mV
     - (row at tt only)
   * - ss_hot
     - 7.46, 8.28, 9.07, 9.82 mA
     - 3.434, 3.379, 3.344, 3.328 dB
     - 65, 48, 31, 15 mV
     - (row at tt only)
   * - ff_cold
     - 8.80, 9.75, 10.66, 11.55 mA
     - 2.700, 2.704, 2.717, 2.738 dB
     - 38, 22, 6, -8 mV
     - (row at tt only)

Reaching the optimum at tt needs 32.9 mW against the 30 mW of row power_hg, and its headroom is short at
every corner.

Attempt 5 tested whether the high-frequency balance could be moved with the phase of the adder path. The
lag made the cancellation worse at every code (3.55 dB at code 7, and 4.33 dB with 700 ohm). A capacitor
of 150 fF from x to s5 instead lowered NF by about 0.05 dB at every code, but left its slope (S11 and
stability were not run with it).
