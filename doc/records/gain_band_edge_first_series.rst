Band-edge gain: four attempts on the first circuit
==================================================

Record of attempts 1 to 4 on row gain_hg (doc/failures.rst, "Band-edge gain"), on the schematic of the first
circuit.

Row gain_hg (at least 14 dB from 0.8 to 2.5 GHz) was missed on the schematic at tt by the first cuts:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least gain, 0.8 to 2.5 GHz, tt
   * - 1
     - output and x capacitance cut (doc/failures.rst, "Output and x nodes too slow")
     - 13.4 dB
   * - 2
     - injector base raised from 22 to 26 fingers (I4 from 5.6 to 6.5 mA)
     - 13.4 dB, no gain, because M4 left saturation at the higher density
   * - 3
     - cascode M4C at 0.18 um, then M3 from 60 to 30 um and M2 from 100 to 70 um
     - 13.3 dB with the longer cascode, 13.9 dB with the narrower devices
   * - 4
     - M1 from 160 to 200 um with the bleed doubled, M4 from 300 to 400 um at the same current, M3's sink from
       1.5 to 1 mA, output switches from 50 to 40 um
     - 14.4 dB over every code (14.6 dB at mid-code)

Attempt 4 met the row at tt. The same schematic gave 13.1 dB at ss_hot, where gm4 falls with the bias currents.
