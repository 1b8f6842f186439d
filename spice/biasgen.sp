* ==============================================================================
* biasgen.sp   Bias mirrors and the trim DAC's Vbe/R reference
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

* ibc = 26 uA: 20 uA for Qb, 64 trim units of 44 to 81 nA and the 18 bases
* (24 uA left the pairs at 18.5 uA, op at tt), 26 fingers of 5 um
XMPc    ibc pgate vdd vdd         sg13_lv_pmos w=130u l=2u ng=26
+                                 as=23.0p ad=23.0p ps=144.6u pd=144.6u
* iamp = 10 uA, a copy of the diode
XMPa    iamp pgate vdd vdd        sg13_lv_pmos w=50u l=2u ng=10
+                                 as=9.35p ad=9.35p ps=58.74u pd=58.74u

* ------------------------------------------------------------------------------
* Trim reference
* ------------------------------------------------------------------------------

* The trim step goes as unit x Rs x T with Rs of rhigh, so the unit is made
* from Vbe over Rv, rhigh at Rs's width. A pedestal from the ibias rail is
* fed into vr and so taken out of the mirrored current, which steepens the
* unit's fall with temperature a little further. Step over V(-40) at code
* 31 to 32: 0.465 tt, 0.491 slow_cold, 0.495 fast_hot (channel op at each
* corner against the -32 and -30 dBm ppe transients, schematic). The
* pedestal sets the balance of the two extremes and the output width the
* scale.

* loop branches, 4 fingers of 5u/2u each, 5.2 uA into vr at tt (op)
XMPq    va   pref vdd vdd         sg13_lv_pmos w=20u l=2u ng=4
+                                 as=3.74p ad=3.74p ps=23.5u pd=23.5u
XMPr    vr   pref vdd vdd         sg13_lv_pmos w=20u l=2u ng=4
+                                 as=3.74p ad=3.74p ps=23.5u pd=23.5u
* Self-heating off: at 5.7 uA its rise is a few mK, and with it on the
* VBIC temperature limiter in ngspice received NaN and the nominal operating
* point failed at 60 to 100 C. Some mismatch samples still fail at 125 C
* through the core's HBTs (failures 2.10).
XQv     va   va   vss vss         npn13G2 Nx=1 selft=0
* Rv = 125 kohm at tt, so Vbe/Rv = 5.7 uA
XRv     vr   vss  vss             rhigh w=2u l=176u
* pedestal 0.4 uA, a fifth of a 5u/2u finger
XMPp    vr   pgate vdd vdd        sg13_lv_pmos w=2u l=2u ng=1
+                                 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* itrim = 16 trim units, 0.83 uA at tt (op). The width is set against the
* extracted core, whose V(-40) is 6 to 10 % below the schematic's.
XMPt    itrim pref vdd vdd        sg13_lv_pmos w=3u l=2u ng=1
+                                 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Loop amplifier, an NMOS pair because va sits at 0.5 to 0.8 V. Its output
* rises with vr, and 0.15 pF on pref keeps that node's pole dominant.
XMTa    tail ibias vss vss        sg13_lv_nmos w=1u l=2u ng=1
+                                 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAa    pref va   tail vss        sg13_lv_nmos w=8u l=2u ng=2
+                                 as=1.53p ad=1.53p ps=12.2u pd=12.2u
XMAb    pl   vr   tail vss        sg13_lv_nmos w=8u l=2u ng=2
+                                 as=1.53p ad=1.53p ps=12.2u pd=12.2u
XMLa    pref pl   vdd vdd         sg13_lv_pmos w=2.5u l=2u ng=1
+                                 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMLb    pl   pl   vdd vdd         sg13_lv_pmos w=2.5u l=2u ng=1
+                                 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCc     pref vdd                  cap_cmim w=10u l=10u

* Start-up. The loop also holds with no current, so kick stays high and
* pulls pref down until Qv conducts and va turns XMSk on.
XMSu    kick pgate vdd vdd        sg13_lv_pmos w=1u l=8u ng=1
+                                 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSk    kick va   vss vss         sg13_lv_nmos w=2u l=1u ng=1
+                                 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSs    pref kick vss vss         sg13_lv_nmos w=1u l=1u ng=1
+                                 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XWibias ibias vss                 cparasitic c=10f
XWpgate pgate vss                 cparasitic c=20f
XWpref  pref vss                  cparasitic c=20f
XWvr    vr vss                    cparasitic c=10f

.ends biasgen
