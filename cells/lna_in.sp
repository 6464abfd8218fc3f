.subckt lna_in vdd vss in x vcas vcash vcasl vbl

* input device
* junction areas and perimeters are computed by the kit model (as = 0) in every cell
XM1 d1 in vss vss sg13_lv_nmos w=200u l=0.13u ng=40

* cascode, 29 units of 2.66 um
* wide for a low V_GS, so d1 clears M1's V_DSsat at ff hot 1.14 V while vcas stays within its feed's
* reach at ss hot
* 6 units always pass to x, 23 pass to x in hg and to the dump in lg, so lg scales A by 6/29
XM2A x vcas d1 vss sg13_lv_nmos w=15.96u l=0.13u ng=6
XM2B x vcash d1 vss sg13_lv_nmos w=61.18u l=0.13u ng=23
XM2D dump vcasl d1 vss sg13_lv_nmos w=61.18u l=0.13u ng=23

* dump load, so the lg units see x's level and split as their width
XRD vdd dump vss rppd w=4u l=1.6u
XCD1 dump vss cap_cmim w=20u l=20u

* load, four strips in parallel so each is a few squares long
XRL1 vdd x vss rppd w=2u l=9u
XRL2 vdd x vss rppd w=2u l=9u
XRL3 vdd x vss rppd w=2u l=9u
XRL4 vdd x vss rppd w=2u l=9u

* bleed into the cascode's source
* it takes half of I1 off M2 and R_L, so vcas stays low enough for its feed at ss cold and x carries
* no bleed drain; its noise enters like M1's and cancels
XMB d1 vbl vdd vdd sg13_lv_pmos w=48u l=0.3u ng=24
.ends lna_in
