.subckt lna_ff vdd vss in out sense hg hgb vcas4 vcas4h vcas4l vg4 vo vinj vbp

* feed-forward coupling, top plates on the input
XCG1 in g4 cap_cmim w=30u l=30u
XCG2 in g4 cap_cmim w=30u l=30u
XCG3 in g4 cap_cmim w=30u l=30u
XCG4 in g4 cap_cmim w=30u l=30u
XCG5 in g4 cap_cmim w=30u l=30u
XCG6 in g4 cap_cmim w=30u l=30u
XCG7 in g4 cap_cmim w=30u l=30u
XCG8 in g4 cap_cmim w=30u l=30u
* about 46 kohm, short enough that g4 settles with the servo after a mode switch at ff cold
XRG vg4 g4 vss rhigh w=0.5u l=17u

* feed-forward device and cascode, 29 units of 8.5 um
XM4 d4 g4 vss vss sg13_lv_nmos w=320u l=0.13u ng=64
XM4CA out vcas4 d4 vss sg13_lv_nmos w=51u l=0.13u ng=6
XM4CB out vcas4h d4 vss sg13_lv_nmos w=195.5u l=0.13u ng=23
XM4CD dump vcas4l d4 vss sg13_lv_nmos w=195.5u l=0.13u ng=23

* dump load, so the lg units see out's level and split as their width
XRD vdd dump vss rppd w=10u l=3.4u
XCD1 dump vss cap_cmim w=20u l=20u

* output level servo
* out is sensed at half scale through 10 kohm, which keeps the amplifier's gate off out
* and leaves the tail room at ss cold
XRS1 sense sf vss rhigh w=0.5u l=3.7u
XRS2 sf vss vss rhigh w=0.5u l=3.7u
XPT tail vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16
XP1 m sf tail vdd sg13_lv_pmos w=80u l=2u ng=16
XP2 so vo tail vdd sg13_lv_pmos w=80u l=2u ng=16
XN1 m m vss vss sg13_lv_nmos w=64u l=4u ng=16
XN2 so m vss vss sg13_lv_nmos w=64u l=4u ng=16
* 1.2 Mohm with the 7 pF on the injector gates is the servo's dominant pole, near 20 kHz; the capacitors
* also ground the gates at rf, or their gate-drain capacitance would make the injector a load on out
XRI1 so ri1 vss rhigh w=0.5u l=147u
XRI2 ri1 ri2 vss rhigh w=0.5u l=147u
XRI3 ri2 vinj vss rhigh w=0.5u l=147u
* bypassing two thirds of it above 1 MHz gives the phase margin that out's common-mode pole takes
XCFF ri1 vinj cap_cmim w=12u l=12u
XCI1 vinj vdd cap_cmim w=30u l=30u
XCI2 vinj vdd cap_cmim w=30u l=30u
XCI3 vinj vdd cap_cmim w=30u l=30u
* start-up clamps across the filter, off near balance
* without them the filter takes 12 us to slew the injector gates from vdd after the supply ramp, and
* ngspice's pseudo-transient operating point stops before that at code 7 in ss cold with bcs passives
XCLD vinj vinj so vss sg13_lv_nmos w=2u l=1u
XCLU so so vinj vss sg13_lv_nmos w=2u l=1u

* injector, 29 units like the cascode, each part with its own degeneration
* the servo sets its current to I4; in lg the 23 steered units are turned off, so the other 6 carry
* the x-units share of I4 at the hg gate voltage and the servo keeps its range
XJA out vinj eja vdd sg13_lv_pmos w=63u l=0.13u ng=12
XRJA vdd eja vss rppd w=11.6u l=4u
XJB out vinjb ejb vdd sg13_lv_pmos w=241.5u l=0.13u ng=46
XRJB vdd ejb vss rppd w=44.4u l=4u
XSJN vinj hg vinjb vss sg13_lv_nmos w=8u l=0.13u ng=2
XSJP vinj hgb vinjb vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSJC vinjb hg vdd vdd sg13_lv_pmos w=2u l=0.13u
* the switched gates keep a share of the capacitance behind a low-resistance switch
XCJB1 vinjb vdd cap_cmim w=30u l=30u
XCJB2 vinjb vdd cap_cmim w=30u l=30u
.ends lna_ff
