* ==============================================================================
* detcore.sp   Differential-mode square-law detector core with replica
* ==============================================================================

.subckt detcore rfp rfn det rep trimd trimr ibc vdd vss

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* pair, one Nx = 1 device a side at about 19 uA, because each extra device
* adds 2 Cpi of about 3 fF across the port (npn13g2_tt.csv, cin_f)
XQ1     det b1 e1 vss             npn13G2 Nx=1
XQ2     det b2 e2 vss             npn13G2 Nx=1

* coupling, each line to one base and the other emitter
* 1 pF is 2 ohm at 79 GHz, and (Rb + 2 Rs) Cc = 2.2 ns for the base bias
XCb1    rfp b1                    cap_cmim w=25.8u l=25.8u
XCe2    rfp e2                    cap_cmim w=25.8u l=25.8u
XCb2    rfn b2                    cap_cmim w=25.8u l=25.8u
XCe1    rfn e1                    cap_cmim w=25.8u l=25.8u

* The emitter resistors terminate the line. At 55.7 ohm the rl bench gave the
* best tt match, 13.4 dB at 76 GHz and 13.0 dB at 81 GHz on the schematic.
* They are drawn 0.5 um wide to keep their own capacitance off the port.
XRe1    e1 vss vss                rsil w=0.5u l=2.8u
XRe2    e2 vss vss                rsil w=0.5u l=2.8u

* base feed from the detector trim node, 1.0 kohm
XRb1    trimd b1 vss              rhigh w=1u l=0.58u
XRb2    trimd b2 vss              rhigh w=1u l=0.58u

* load 750 ohm, so V_ref = 2 Ro I1 is about 28 mV, and 1 pF RF bypass
XRo     vdd det vss               rsil w=1u l=108u
XCf     det vss                   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Replica, eight devices a side at the detector's current density
* ------------------------------------------------------------------------------

XQ3a    rep b3a e3a vss           npn13G2 Nx=1
XQ3b    rep b3b e3b vss           npn13G2 Nx=1
XQ3c    rep b3c e3c vss           npn13G2 Nx=1
XQ3d    rep b3d e3d vss           npn13G2 Nx=1
XQ3e    rep b3e e3e vss           npn13G2 Nx=1
XQ3f    rep b3f e3f vss           npn13G2 Nx=1
XQ3g    rep b3g e3g vss           npn13G2 Nx=1
XQ3h    rep b3h e3h vss           npn13G2 Nx=1
XQ4a    rep b4a e4a vss           npn13G2 Nx=1
XQ4b    rep b4b e4b vss           npn13G2 Nx=1
XQ4c    rep b4c e4c vss           npn13G2 Nx=1
XQ4d    rep b4d e4d vss           npn13G2 Nx=1
XQ4e    rep b4e e4e vss           npn13G2 Nx=1
XQ4f    rep b4f e4f vss           npn13G2 Nx=1
XQ4g    rep b4g e4g vss           npn13G2 Nx=1
XQ4h    rep b4h e4h vss           npn13G2 Nx=1

* emitter resistors, as in the detector
XRe3a   e3a vss vss               rsil w=0.5u l=2.8u
XRe3b   e3b vss vss               rsil w=0.5u l=2.8u
XRe3c   e3c vss vss               rsil w=0.5u l=2.8u
XRe3d   e3d vss vss               rsil w=0.5u l=2.8u
XRe3e   e3e vss vss               rsil w=0.5u l=2.8u
XRe3f   e3f vss vss               rsil w=0.5u l=2.8u
XRe3g   e3g vss vss               rsil w=0.5u l=2.8u
XRe3h   e3h vss vss               rsil w=0.5u l=2.8u
XRe4a   e4a vss vss               rsil w=0.5u l=2.8u
XRe4b   e4b vss vss               rsil w=0.5u l=2.8u
XRe4c   e4c vss vss               rsil w=0.5u l=2.8u
XRe4d   e4d vss vss               rsil w=0.5u l=2.8u
XRe4e   e4e vss vss               rsil w=0.5u l=2.8u
XRe4f   e4f vss vss               rsil w=0.5u l=2.8u
XRe4g   e4g vss vss               rsil w=0.5u l=2.8u
XRe4h   e4h vss vss               rsil w=0.5u l=2.8u

* base feed from the replica trim node
XRb3a   trimr b3a vss             rhigh w=1u l=0.58u
XRb3b   trimr b3b vss             rhigh w=1u l=0.58u
XRb3c   trimr b3c vss             rhigh w=1u l=0.58u
XRb3d   trimr b3d vss             rhigh w=1u l=0.58u
XRb3e   trimr b3e vss             rhigh w=1u l=0.58u
XRb3f   trimr b3f vss             rhigh w=1u l=0.58u
XRb3g   trimr b3g vss             rhigh w=1u l=0.58u
XRb3h   trimr b3h vss             rhigh w=1u l=0.58u
XRb4a   trimr b4a vss             rhigh w=1u l=0.58u
XRb4b   trimr b4b vss             rhigh w=1u l=0.58u
XRb4c   trimr b4c vss             rhigh w=1u l=0.58u
XRb4d   trimr b4d vss             rhigh w=1u l=0.58u
XRb4e   trimr b4e vss             rhigh w=1u l=0.58u
XRb4f   trimr b4f vss             rhigh w=1u l=0.58u
XRb4g   trimr b4g vss             rhigh w=1u l=0.58u
XRb4h   trimr b4h vss             rhigh w=1u l=0.58u

* Base and emitter capacitors go to vss. At 0.21 pF the sixteen bases behind
* one Rs settle with the detector's 2.2 ns, (Rb + 16 Rs) Cr = (Rb + 2 Rs) Cc.
XCb3a   b3a vss                   cap_cmim w=11.8u l=11.8u
XCb3b   b3b vss                   cap_cmim w=11.8u l=11.8u
XCb3c   b3c vss                   cap_cmim w=11.8u l=11.8u
XCb3d   b3d vss                   cap_cmim w=11.8u l=11.8u
XCb3e   b3e vss                   cap_cmim w=11.8u l=11.8u
XCb3f   b3f vss                   cap_cmim w=11.8u l=11.8u
XCb3g   b3g vss                   cap_cmim w=11.8u l=11.8u
XCb3h   b3h vss                   cap_cmim w=11.8u l=11.8u
XCb4a   b4a vss                   cap_cmim w=11.8u l=11.8u
XCb4b   b4b vss                   cap_cmim w=11.8u l=11.8u
XCb4c   b4c vss                   cap_cmim w=11.8u l=11.8u
XCb4d   b4d vss                   cap_cmim w=11.8u l=11.8u
XCb4e   b4e vss                   cap_cmim w=11.8u l=11.8u
XCb4f   b4f vss                   cap_cmim w=11.8u l=11.8u
XCb4g   b4g vss                   cap_cmim w=11.8u l=11.8u
XCb4h   b4h vss                   cap_cmim w=11.8u l=11.8u
XCe3a   e3a vss                   cap_cmim w=11.8u l=11.8u
XCe3b   e3b vss                   cap_cmim w=11.8u l=11.8u
XCe3c   e3c vss                   cap_cmim w=11.8u l=11.8u
XCe3d   e3d vss                   cap_cmim w=11.8u l=11.8u
XCe3e   e3e vss                   cap_cmim w=11.8u l=11.8u
XCe3f   e3f vss                   cap_cmim w=11.8u l=11.8u
XCe3g   e3g vss                   cap_cmim w=11.8u l=11.8u
XCe3h   e3h vss                   cap_cmim w=11.8u l=11.8u
XCe4a   e4a vss                   cap_cmim w=11.8u l=11.8u
XCe4b   e4b vss                   cap_cmim w=11.8u l=11.8u
XCe4c   e4c vss                   cap_cmim w=11.8u l=11.8u
XCe4d   e4d vss                   cap_cmim w=11.8u l=11.8u
XCe4e   e4e vss                   cap_cmim w=11.8u l=11.8u
XCe4f   e4f vss                   cap_cmim w=11.8u l=11.8u
XCe4g   e4g vss                   cap_cmim w=11.8u l=11.8u
XCe4h   e4h vss                   cap_cmim w=11.8u l=11.8u

* load Ro/8 as eight copies of Ro, each with its own copy of Cf so that
* rep has the detector's output time constant
XRoa    vdd rep vss               rsil w=1u l=108u
XRob    vdd rep vss               rsil w=1u l=108u
XRoc    vdd rep vss               rsil w=1u l=108u
XRod    vdd rep vss               rsil w=1u l=108u
XRoe    vdd rep vss               rsil w=1u l=108u
XRof    vdd rep vss               rsil w=1u l=108u
XRog    vdd rep vss               rsil w=1u l=108u
XRoh    vdd rep vss               rsil w=1u l=108u
XCfa    rep vss                   cap_cmim w=25.8u l=25.8u
XCfb    rep vss                   cap_cmim w=25.8u l=25.8u
XCfc    rep vss                   cap_cmim w=25.8u l=25.8u
XCfd    rep vss                   cap_cmim w=25.8u l=25.8u
XCfe    rep vss                   cap_cmim w=25.8u l=25.8u
XCff    rep vss                   cap_cmim w=25.8u l=25.8u
XCfg    rep vss                   cap_cmim w=25.8u l=25.8u
XCfh    rep vss                   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, same Re as the pairs
* One diode device is enough. Its Vbe error and noise reach both trim nodes
* alike and cancel in rep - det, so a second device would only add current.
XQb     ibc ibc eb vss            npn13G2 Nx=1
XReb    eb vss vss                rsil w=0.5u l=2.8u

* trim resistors, 600 ohm each, set the base-side trim step
XRsd    ibc trimd vss             rhigh w=2u l=0.73u
XRsr    ibc trimr vss             rhigh w=2u l=0.73u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Keep the layout of the RF nodes this tight. In AC runs at tt with the rl
* bench's source, 5 fF more on rfp and rfn took the 81 GHz return loss from
* 13.0 to 11.1 dB, and 5 fF more on all six RF nodes to 8.4 dB (schematic).
XWrfp   rfp vss                   cparasitic c=2f
XWrfn   rfn vss                   cparasitic c=2f
XWb1    b1 vss                    cparasitic c=1f
XWb2    b2 vss                    cparasitic c=1f
XWe1    e1 vss                    cparasitic c=1f
XWe2    e2 vss                    cparasitic c=1f
XWdet   det vss                   cparasitic c=10f
XWrep   rep vss                   cparasitic c=30f
XWtrimd trimd vss                 cparasitic c=5f
XWtrimr trimr vss                 cparasitic c=10f
XWibc   ibc vss                   cparasitic c=5f

.ends detcore
