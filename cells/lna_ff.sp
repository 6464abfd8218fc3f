.subckt lna_ff vdd vss in out sense hg hgb vcas4 vcas4h vg4 vg4b vo vinj vbp nb

* feed-forward coupling, top plates on the input, split as M4's units
XCGA1 in g4a cap_cmim w=27.3u l=27.3u
XCGA2 in g4a cap_cmim w=27.3u l=27.3u
XCGA3 in g4a cap_cmim w=27.3u l=27.3u
XCGB1 in g4b cap_cmim w=28.8u l=28.8u
XCGB2 in g4b cap_cmim w=28.8u l=28.8u
XCGB3 in g4b cap_cmim w=28.8u l=28.8u
XCGB4 in g4b cap_cmim w=28.8u l=28.8u
XCGB5 in g4b cap_cmim w=28.8u l=28.8u
XCGB6 in g4b cap_cmim w=28.8u l=28.8u
* about 46 kohm, short enough that the gates settle with the servo after a mode switch at ff cold
XRG vg4 g4a vss rhigh w=0.5u l=17u
XRGB vg4b g4b vss rhigh w=0.5u l=17u

* lg termination of the input
* in lg g4b sits at 0 V and SSH conducts, so C_GB in series with RSH (about 82 ohm with its heads)
* terminates the input; in hg SSH is off with g4b's level on its drain
XRSH g4b ts vss rppd w=4u l=1u
XSSH ts hgb vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* feed-forward device, 29 units of two 5.5 um fingers in two stacks switched at their gates
* 9 units stay on in lg, not 6 as in the input cascode, because with 6 the step reached 12.1 dB at ss hot
XM4A d4a g4a vss vss sg13_lv_nmos w=99u l=0.13u ng=18
XM4B d4b g4b vss vss sg13_lv_nmos w=220u l=0.13u ng=40

* cascode, 29 units of 8.5 um
* M4CB's gate is clamped in lg, because a floating d4b behind a cascode near threshold rectifies
* out's swing and costs lg iip3
XM4CA out vcas4 d4a vss sg13_lv_nmos w=76.5u l=0.13u ng=9
XM4CB out vcas4h d4b vss sg13_lv_nmos w=170u l=0.13u ng=20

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
* level shift: 45 to 70 nA through the filter holds so 60 to 130 mV above vinj, so the servo's output
* device stays in saturation at ss hot, where the injector gates need the lowest level
XSK vinj nb vss vss sg13_lv_nmos w=0.4u l=100u

* injector, 29 units like the cascode, each part with its own degeneration
* the servo sets its current to I4; in lg JB is turned off and JA carries M4A's share, and each
* degeneration scales with its fingers, so vinj is the same in both modes and the servo keeps its range
* 5.75 um drops about 0.2 V, the most that leaves JA and JB 50 mV of headroom at ff hot 1.14 V, because the
* injector's noise falls with its degeneration
XJA out vinj eja vdd sg13_lv_pmos w=94.5u l=0.13u ng=18
XRJA vdd eja vss rppd w=17.4u l=5.75u
XJB out vinjb ejb vdd sg13_lv_pmos w=210u l=0.13u ng=40
XRJB vdd ejb vss rppd w=38.6u l=5.75u
XSJN vinj hg vinjb vss sg13_lv_nmos w=8u l=0.13u ng=2
XSJP vinj hgb vinjb vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSJC vinjb hg vdd vdd sg13_lv_pmos w=2u l=0.13u
* the switched gates keep a share of the capacitance behind a low-resistance switch
XCJB1 vinjb vdd cap_cmim w=30u l=30u
XCJB2 vinjb vdd cap_cmim w=30u l=30u
.ends lna_ff
