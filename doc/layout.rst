Layout
======

The half is drawn by `layout/lna_half.tcl` from Magic's SG13G2 device generators, one row of devices per
group, with a channel of metal3 tracks above each row and metal4 trunks to the right of the rows.
`layout/lna.tcl` places the half twice, mirrored about one vertical axis, and draws the straps that cross it
(vdd, vss, ibias, hg, t2, t1, t0) below the halves on metal3. It also joins each half's feedback return to its
input and its servo input to its output, as cells/lna.sp does. `make layout` runs both scripts in Magic and
adds the EXTBlock and nSD layers that Magic leaves off rppd and rhigh (`layout/resistor_marks.py`). GDS is
written to build/layout and is never committed.

.. image:: lna_layout.png

The picture is made by `make layout-png`.

The pair measures 796 x 616 um (0.490 mm2), the half 396 x 591 um. Every capacitor over 30 x 30 um is a set
of equal instances of at most 30 x 30 um, drawn as the schematic writes it, with its top plate on in, x or
out. The cascode arrays of M2, M4CA and M4CB, the injector and the trim PMOS are each drawn from one unit finger with shorted dummies
at the ends of the arrays, and each replica sits beside the device that it mirrors. Nothing is
common-centroid yet.

Routing
-------

Each terminal is a metal4 stub that runs up to its net's track in the channel above its row. The `down`
table sends chosen nets of a device to the channel below its row instead, so a net used by two neighbouring
rows meets in the channel between them and needs no trunk. A net that still spans several channels, or is a
port, gets a trunk. The signal devices sit at the right end of their rows, next to the trunks, and the signal
trunks are the nearest to the rows.

.. list-table::
   :header-rows: 1

   * - net
     - devices
     - where they meet
   * - x
     - drains of M2A and M2B, RL1 to RL4, top plates of C3 and CA
     - the channel above the M2 row, which carries no other net
   * - g3, g5
     - bottom plates of C3 and CA, the gate ends of RG3B and RG5, gates of M3 and M5
     - the bottom plates themselves, reached on metal5 from the resistors and the followers beside them
   * - g4a, g4b, ts
     - bottom plates of CGA1 to CGA3 and CGB1 to CGB6, RG, RGB, RSH, gates of M4A and M4B, drain of SSH
     - the channel above the CG row
   * - d1
     - drain of MB, drain of M1, sources of the M2 array
     - the top of the channel below the M2 row
   * - s3, f1
     - RF1, RF2, SF, M3, MS1, MS2
     - the channel above the C3 row
   * - s5
     - M5, MS5, CC1 to CC6
     - the channel above the C3 row, and a trunk to the CC row
   * - in, fb, f2, d4a, d4b, out
     - CGA1 to CGB6 and M1, CF1 to CF6 and RB, CF and RF2, M4A and M4CA, M4B and M4CB, the output devices
       and the pin
     - trunks

The M2 row, M1 and N1R included, sends every net but x down, so x has the channel above the row to itself.
M2A takes no stub of x, because its drain strap runs on into that of M2B (the `chained` table), and the
`taps` table chooses the stripes of a strap that take stubs where the default ones would cross another net's
stubs. Tracks of nets shared by two rows lie between those of the lower row's own nets and those of the upper
row's own nets, so that no stub crosses a stub of another net. The `uppermost` and `lowermost` lists move a
shared net to the top or bottom of its channel, where most of its stubs arrive, and the script stops with an
error if two stubs of different nets would then cross. A device whose gate goes down takes it from the lower
gate bar. The feed-forward cascodes and the injector send their sources down, so that no source stub crosses
the out strap, and d4a and d4b end in the channel below the cascodes. The nine units of C_G share one row,
which sets the row width limit of 295 um.

The followers M3 and M5 are drawn at the top of the C3 row, each over the bias resistor of its gate and
beside its coupling capacitor. The follower's lower gate bar and the resistor's end are joined on metal5
straight to the capacitor's bottom plate, so g3 and g5 have no tab, stub or track. Each follower's guard ring
is tied to vss by a via stack of its own, on the side away from the capacitor, because the C3 row has no
bulk rail. CA has its tabs swapped left for right to keep its top plate next to RL4. RB is drawn at the top
of the CF row with its fb end uppermost, and the trunk of fb stops at its track, where `layout/lna.tcl` joins
it on metal3 to the trunk of in.

SK, the level shift's sink of 0.4 by 100 um, is too narrow for a ring of its own. A substrate tie runs
under it along its row's vss rail, 0.5 um in from its ends, so that every part of its active lies within the
20 um from N+Activ to a substrate tie of the kit's latch-up rule LU.b. The rings at its ends and those of the
row below would leave the middle 13.4 um of its active farther than that.

The drain and source contacts of M1, the M2 array, M3 and M5 cover half of each finger (the `coverage`
table), and their straps are drawn inside the shortened contacts. The shorter metal1 stripes couple less
from x to d1 in the M2 array and from the gates of M1, M3 and M5 to their drains and sources. The contact
resistance that this adds is not in the extracted netlist.

Sign-off of the drawn pair
--------------------------

`signoff/lna_pair.toml` lists the pair and the half with their layouts and their schematics, with corners
tt, ss_hot and ff_cold and one row on the pair alone, the DC level of the outputs. `signoff run
signoff/lna_pair.toml` gives zero DRC errors, an LVS match and a capacitance extraction of both cells, and
out_level is 50.7 % of vdd at tt (50.0 % at ss_hot, 51.3 % at ff_cold). The planted layout fault `ibias_strap_missing` leaves the ibias strap out of the pair,
and LVS catches it.

Extracted netlist
-----------------

Magic extracts each finger of a multi-finger transistor as a device of its own, 1,800 fingers in the pair,
which the merge writes as 138 devices. On that netlist the ac and noise benches took about 235 s each at tt,
against 16 and 15 s on the netlist that `make extracted` writes. `layout/merge_fingers.py` reads Magic's
netlist of each cell and writes `build/extracted/lna_merged.spice` and `lna_half_merged.spice`:

* fingers with the same gate, bulk, length and channel nets become one device of the finger's width with
  m set to the number of fingers and the fingers' mean junction areas and perimeters, named after the
  schematic device with those nets (xp_xin_xm1 for Xp, Xin, XM1), with the schematic's drain first;
* a coupling capacitor under 1 fF between two nets of one half is replaced by a capacitor of its value from
  each net to vss, except on the nets of the feedback loop (x, g3, g5, d1, s3, f1, f2 and s5), and every
  capacitor between the halves is kept. Grounded, the couplings of those nets made the HG match 0.06 dB
  worse than on Magic's netlist at ss_hot. Kept on every net, they made a transient nine times slower.

signoff/lna.toml lists these netlists as the extraction of lna and lna_half, so every binding row runs on
them, and the op bench reads the devices by those names.

Magic's fingers carry the kit's post-layout parameters (pre_layout=0) with ng=1 each. The kit's overlap
length, charge length and fringe capacitance follow pre_layout, and the fringe is divided by ng, so a merged
device keeps ng=1 and pre_layout=0 and only multiplies the finger. Junction charge is linear in the areas
and perimeters, so their mean over the fingers with m gives the fingers' sum. An earlier merge wrote one
device with ng and the pre-layout parameters. It read 0.4 dB better S11 and 0.2 dB more gain than Magic's
own netlist at ss_hot.

The agreement bench of signoff/lna.toml runs the ac, sp and noise decks on both netlists at tt and ss_hot
and holds the reduced netlist to Magic's own within 0.05 dB on the least HG gain, the worst S11 of both
modes and the trimmed HG noise figure (rows netlist_gain_hg, netlist_s11_hg, netlist_s11_lg and
netlist_nf_hg). On Magic's netlist the three decks take about 4 minutes at tt.

Extracted capacitance
---------------------

`make layout-caps` prints the capacitance of each signal net in Magic's netlist of the pair. The table gives
its figures for one half of the extracted layout as committed with this document, against the wire loads
that the schematic estimated before the rows moved onto the extracted pair.

.. list-table::
   :header-rows: 1

   * - net
     - former estimate
     - extracted
     - of which to vss and vdd
   * - in
     - 40 fF
     - 131 fF
     - 80 fF
   * - x
     - 25 fF
     - 30 fF
     - 16 fF
   * - M3 gate (g3)
     - 10 fF
     - 17 fF
     - 14 fF
   * - M5 gate (g5)
     - 10 fF
     - 18 fF
     - 15 fF
   * - M4 gates (g4a, g4b)
     - 20 fF, as one net
     - 53 and 114 fF
     - 38 and 86 fF
   * - M1 drain (d1)
     - 10 fF
     - 68 fF
     - 41 fF
   * - f2
     - 20 fF
     - 93 fF
     - 70 fF
   * - M3 source (s3)
     - 15 fF
     - 70 fF
     - 27 fF
   * - out
     - 30 fF
     - 168 fF
     - 38 fF
   * - M5 source (s5)
     - 15 fF
     - 127 fF
     - 87 fF
   * - M4 drains (d4a, d4b)
     - 10 fF, as one net
     - 76 and 117 fF
     - 42 and 60 fF

Most of what is left belongs to the devices. A single 30 x 30 um MIM unit extracted alone gives 4.2 fF from
its top plate to the substrate, 10.4 fF from its bottom plate and 3.0 fF between the plates, none of which the
kit's MIM model holds. That accounts for about 100 fF of in, 107 fF of g4, 80 fF of f2 and of s5, 43 fF of
out and 13 fF of each follower gate. The generated devices extracted alone give the metal of their own
fingers: the M2 array couples x to d1 by 12 fF with full contacts and by 7 fF with the half contacts it is
drawn with, and the gate of M4 carries 33 fF to vss.

Floorplan and the binding rows
------------------------------

Grouping the signal devices took S11 at tt from -7.33 to -9.14 dB in HG and from -7.07 to -7.77 dB in LG,
and the least HG gain from 11.78 to 12.39 dB, on Magic's netlist of each layout at tt (ac, sp and noise
benches). The figures of every row at every corner on the merged netlist in the README are from that
floorplan.

The nets that remain worth a femtofarad were found by adding 20 fF from one net to vss in both halves of
an extracted netlist of that floorplan and rerunning the sp bench (code 4) and the ac bench (code 0, the
least gain) at tt. That extraction had 47 fF on x, 25 fF on g3 and 29 fF on g5, and the table gives the
change for the added 20 fF, where a rise in S11 is a worse match.

.. list-table::
   :header-rows: 1

   * - net
     - S11, HG
     - S11, LG
     - least HG gain
   * - g3
     - +0.79 dB
     - +0.30 dB
     - -0.21 dB
   * - x
     - +0.72 dB
     - +0.25 dB
     - -0.23 dB
   * - g5
     - +0.65 dB
     - +0.23 dB
     - -0.25 dB
   * - f2
     - +0.18 dB
     - +0.15 dB
     - 0.00 dB
   * - in
     - +0.15 dB
     - +0.13 dB
     - 0.00 dB
   * - g4
     - +0.14 dB
     - +0.12 dB
     - -0.01 dB
   * - out
     - 0.00 dB
     - 0.00 dB
     - -0.09 dB
   * - s5
     - 0.00 dB
     - 0.00 dB
     - -0.09 dB

The present floorplan puts the followers beside their capacitors, keeps every other net away from x, g3
and g5, and shortens the contacts of M1, the M2 array and the followers. On the merged netlist, with M5 at
40 um and RF1 at 1.8 um in both columns, the sp bench gives S11 in HG, worst over codes 0, 4 and 7:

.. list-table::
   :header-rows: 1

   * - corner
     - former floorplan
     - present floorplan
   * - tt
     - -10.92 dB
     - -11.90 dB
   * - ss_hot
     - -8.42 dB
     - -9.24 dB

At ss_cold and ff_cold the present floorplan gives -12.20 and -14.33 dB. S11 in LG is -7.64 dB at ss_hot.
The noise bench gives an HG noise figure of 3.35 dB at tt and 3.69 dB at ss_hot, against 3.34 dB at tt on
the former floorplan with the same M5 and RF1.

On the present floorplan, 10 fF added from one net to vss in both halves raises S11 in HG at ss_hot, worst
over the codes, by:

.. list-table::
   :header-rows: 1

   * - net
     - S11, HG, ss_hot
   * - g3
     - +0.48 dB
   * - x
     - +0.45 dB
   * - g5
     - +0.42 dB
   * - s3
     - +0.11 dB
   * - f2
     - +0.09 dB
   * - d1
     - +0.09 dB
   * - in
     - +0.08 dB
   * - g4
     - +0.07 dB
   * - s5
     - 0.00 dB

The follower gates and x still cost the most for each femtofarad, but what is left of their wiring is about
2 fF on x and on each gate. The rest belongs to the devices: the MIM plates of C3 and CA, the fingers of the
M2 array and the gates of the followers. S11 in LG would gain about 0.35 dB if the wiring of the former
floorplan were removed altogether, so the LG match cannot reach -9 dB by floorplan alone.

Split of the feed-forward device
--------------------------------

M4 was split into M4A and M4B with the LG shunt on the input on the floorplan before the followers moved
beside their capacitors. The table gives the benches on the extracted pair of that floorplan before the split
(6d5e4be) and after it, with ranges over the codes that each bench runs. The lead across RF1 that came with
the merge of both changes wins back the HG match that the split lost (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
   * - least HG gain
     - 12.38 dB
     - 12.56 dB
     - 11.35 dB
     - 11.54 dB
   * - gain step
     - 9.51 to 11.00 dB
     - 9.23 to 10.38 dB
     - 9.59 to 11.07 dB
     - 9.26 to 10.35 dB
   * - S11, HG
     - -9.28 to -9.18 dB
     - -8.88 to -8.80 dB
     - -7.15 to -7.11 dB
     - -6.86 to -6.82 dB
   * - S11, LG
     - -8.04 to -8.01 dB
     - -10.22 to -10.17 dB
     - -7.11 to -7.10 dB
     - -9.87 to -9.84 dB
   * - least K, HG and LG
     - 2.89, 13.29
     - 2.85, 8.02
     - 2.92, 14.10
     - 2.85, 12.27
   * - HG noise figure, trimmed (best code 7)
     - 3.01 dB
     - 3.02 dB
     - 3.53 dB
     - 3.54 dB
   * - least headroom
     - 70.7 mV (M4)
     - 68.0 mV (M4A)
     - 52.3 mV (PB3)
     - 52.3 mV (PB3)
   * - feedback loop phase margin
     - 59.7 deg
     - 60.1 deg
     - 59.4 deg
     - 59.9 deg
   * - servo phase margin
     - 69.3 deg
     - 54.1 deg
     - 73.5 deg
     - 58.1 deg
   * - HG power at code 7
     - 28.76 mW
     - 29.09 mW
     - not run
     - not run
   * - tone gain after the supply ramp
     - 15.27 dB
     - 15.42 dB
     - not run
     - not run
   * - LG IIP3, codes 0, 4, 7
     - 6.59 to 7.02 dBm
     - 8.63 to 9.62 dBm
     - not run
     - not run

The LG match gains about 2.2 dB at tt and 2.7 dB at ss_hot, and the step moves down into the middle of its
window. The HG match loses 0.4 dB at tt and 0.3 dB at ss_hot, which the schematic does not show, so it is
the added capacitance on in and on the gates of M4A and M4B. Removing RSH, SSH and the wiring of ts from the
netlist gives back 0.07 dB at tt. The rest is the 11 fF more on in and 18 fF more on the gates, from the
ninth MIM unit and from the longer tracks of in and g4b, because CGB has a top-plate tab of its own next to
CGA and its bottom-plate tab lies beyond CGA's. The servo's least phase margin is now in LG common mode,
where its loop gain has risen by about 8 dB, and it is 51.0 deg at ff_cold. LG draws 8.8 to 9.7 mA less
than before, because M4B and JB are off.
