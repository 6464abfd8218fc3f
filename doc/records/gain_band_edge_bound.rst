Band-edge bound at ss_hot: the node budget of the drawn pair and four scratch runs
==================================================================================

Record of the bound on row gain_hg at ss_hot (doc/failures.rst, "Band-edge bound at ss_hot"): the node
budget of the drawn pair and four edits of its merged netlist, which bound the five blocks near 14.0 dB at
2.5 GHz inside 30 mW.

Row gain_hg is out of reach at ss_hot (ss, 1.14 V, 90 C) inside the 30 mW row with the five blocks. At 2.5 GHz
both the output and x have their pole near 2.6 GHz on the drawn pair, so the gain falls 4.3 dB from 0.8 to
2.5 GHz (16.20 to 11.90 dB at code 4 on the merged netlist). The budget per half at ss_hot, HG, code 0, on the
merged netlist of the drawn pair:

.. list-table::
   :header-rows: 1

   * - node
     - total
     - set by the specification or by the gm needed
     - set by a design choice
   * - out
     - 843 fF, 13.9 mS
     - mixer 200 fF and 3.33 mS, drains of M4CA and M4CB 160 fF, M5 8.1 mS
     - injector drains 176 fF and 1.8 mS with 50 fF of their wiring, s5 behind C_c 160 fF (62 fF of it the
       bottom plates of C_c), out wiring 172 fF
   * - x
     - 197 fF, 3.24 mS
     - R_L 332 ohm, drains of M2A and M2B 50 fF
     - wiring 38 fF, g3 behind C_3 44 fF, g5 behind C_A 66 fF

Four edits of the merged netlist at ss_hot bound what the five blocks can give:

.. list-table::
   :header-rows: 1

   * - run
     - edit
     - least HG gain, code 0 and code 7
   * - e1
     - injector at half width (about 1.4 times its overdrive), 25 fF less of its wiring on out
     - 12.07 and 12.50 dB
   * - e2
     - e1, and 25 fF off x, 12 fF off g3, 14 fF off g5, the steering capacitance off d1 (37 fF) and d4 (118 fF)
     - 12.94 and 13.31 dB
   * - e3
     - e2, and out with s5 cut to a 500 fF floor, 45 fF off in, 40 fF off g4
     - 13.79 and 14.09 dB
   * - e4
     - e3 with I4 1.64 times larger
     - 13.98 and 11.34 dB, K in HG 1.06

e3 takes off more than a drawing can, because a 500 fF floor at out needs M5's source DC-coupled to out, and
its gate would then sit at 1.152 V against 1.14 V of supply. More I4 lifts the low codes by about 0.3 dB for
each 32 % of current, and costs K, headroom and about 36 mW at tt. M5's current cannot widen out's bandwidth
with the adder AC-coupled, and neutralising Miller capacitance helps only at the input, where it worsened the
HG match. The five blocks are therefore bounded near 14.0 dB at 2.5 GHz at ss_hot with no margin, and the
row stays printed as unmet with its best figure. The input match revision (doc/failures.rst, "Input match on
the extracted pair") raises that figure toward the bound.
