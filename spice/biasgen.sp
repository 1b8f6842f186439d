* ==============================================================================
* biasgen.sp   Bias current mirrors for core, amplifier and trim
* ==============================================================================

.subckt biasgen ibias ibc iamp itrim vdd vss

* ------------------------------------------------------------------------------
* Input diode and mirror to the PMOS rail
* ------------------------------------------------------------------------------

* Self-cascoded input and mirror. The wide upper device holds the lower
* one's drain near 0.14 V in both branches, because a single L = 2 um device
* has gm/gds of only 30 (lv_nmos_tt.csv) and copied 10 uA as 11.9 uA.
* Lower devices 10u/2u at 1 uA/um, gm/ID about 14 /V (lv_nmos_tt.csv)
XMN0c   ibias ibias n0 vss        sg13_lv_nmos w=80u l=2u ng=8
+                                 as=15.3p ad=15.3p ps=93.06u pd=93.06u
XMN0    n0 ibias vss vss          sg13_lv_nmos w=10u l=2u ng=2
+                                 as=2.55p ad=2.55p ps=16.02u pd=16.02u
XMN1c   pgate ibias n1 vss        sg13_lv_nmos w=80u l=2u ng=8
+                                 as=15.3p ad=15.3p ps=93.06u pd=93.06u
XMN1    n1 ibias vss vss          sg13_lv_nmos w=10u l=2u ng=2
+                                 as=2.55p ad=2.55p ps=16.02u pd=16.02u

* Every PMOS finger is 5u/2u and carries 1 uA, 0.2 uA/um and gm/ID about
* 16 /V (lv_pmos_tt.csv, L = 2 um). The outputs then keep saturation down to
* 0.19 V across them, which is vdd = 1.14 V with the load pin at 0.95 V.
XMP0    pgate pgate vdd vdd       sg13_lv_pmos w=50u l=2u ng=10
+                                 as=9.35p ad=9.35p ps=58.74u pd=58.74u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* ibc = 26 uA: 20 uA for Qb, 64 trim units of 68 nA and the 18 bases
* (24 uA left the pairs at 18.5 uA, op at tt), 26 fingers of 5 um
XMPc    ibc pgate vdd vdd         sg13_lv_pmos w=130u l=2u ng=26
+                                 as=23.0p ad=23.0p ps=144.6u pd=144.6u
* iamp = 10 uA, a copy of the diode
XMPa    iamp pgate vdd vdd        sg13_lv_pmos w=50u l=2u ng=10
+                                 as=9.35p ad=9.35p ps=58.74u pd=58.74u

* itrim = 16 x 65 nA = 1.04 uA, one finger of 5.2 um
XMPt    itrim pgate vdd vdd       sg13_lv_pmos w=5.2u l=2u ng=1
+                                 as=1.77p ad=1.77p ps=11.08u pd=11.08u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XWibias ibias vss                 cparasitic c=10f
XWpgate pgate vss                 cparasitic c=20f

.ends biasgen
