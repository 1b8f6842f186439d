* ==============================================================================
* detcore.sp   Differential-mode square-law detector core with replica
* ==============================================================================

.subckt detcore rfp rfn det rep trimd trimr ibc vdd vss

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* pair, one Nx = 1 device a side at about 20 uA, because each device puts
* two Cpi across the port (npn13g2_tt.csv, cin_f)
XQ1     det b1 e1 vss             npn13G2 Nx=1
XQ2     det b2 e2 vss             npn13G2 Nx=1

* Coupling, each line to one base and the other emitter. Every plate adds
* its bottom-plate load to the port, so the base caps are the model's
* smallest (7 um, 80 fF against about 5 fF of base), and the emitter caps,
* which carry the match current into Re, are 17 um (0.45 pF, 4 ohm).
XCb1    rfp b1                    cap_cmim w=7u l=7u
XCe2    rfp e2                    cap_cmim w=17u l=17u
XCb2    rfn b2                    cap_cmim w=7u l=7u
XCe1    rfn e1                    cap_cmim w=17u l=17u

* The emitter resistors terminate the line. l = 3.0 um gave the best worst
* corner with the allowances below, 10.84 dB at 81 GHz at slow_cold (rl
* bench, schematic). 2.6 um reads 0.24 dB better on the extracted core but
* costs 0.33 dB of response, which the noise row cannot spare.
XRe1    e1 vss vss                rsil w=0.5u l=3.0u
XRe2    e2 vss vss                rsil w=0.5u l=3.0u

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
XRe3a   e3a vss vss               rsil w=0.5u l=3.0u
XRe3b   e3b vss vss               rsil w=0.5u l=3.0u
XRe3c   e3c vss vss               rsil w=0.5u l=3.0u
XRe3d   e3d vss vss               rsil w=0.5u l=3.0u
XRe3e   e3e vss vss               rsil w=0.5u l=3.0u
XRe3f   e3f vss vss               rsil w=0.5u l=3.0u
XRe3g   e3g vss vss               rsil w=0.5u l=3.0u
XRe3h   e3h vss vss               rsil w=0.5u l=3.0u
XRe4a   e4a vss vss               rsil w=0.5u l=3.0u
XRe4b   e4b vss vss               rsil w=0.5u l=3.0u
XRe4c   e4c vss vss               rsil w=0.5u l=3.0u
XRe4d   e4d vss vss               rsil w=0.5u l=3.0u
XRe4e   e4e vss vss               rsil w=0.5u l=3.0u
XRe4f   e4f vss vss               rsil w=0.5u l=3.0u
XRe4g   e4g vss vss               rsil w=0.5u l=3.0u
XRe4h   e4h vss vss               rsil w=0.5u l=3.0u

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

* Load Ro/8 as eight copies of Ro. The replica sees no RF, so its bases and
* emitters need no capacitors; one copy of Cf keeps the amplifier's two
* inputs alike at high frequency.
XRoa    vdd rep vss               rsil w=1u l=108u
XRob    vdd rep vss               rsil w=1u l=108u
XRoc    vdd rep vss               rsil w=1u l=108u
XRod    vdd rep vss               rsil w=1u l=108u
XRoe    vdd rep vss               rsil w=1u l=108u
XRof    vdd rep vss               rsil w=1u l=108u
XRog    vdd rep vss               rsil w=1u l=108u
XRoh    vdd rep vss               rsil w=1u l=108u
XCfr    rep vss                   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, same Re as the pairs
* One diode device is enough. Its Vbe error and noise reach both trim nodes
* alike and cancel in rep - det, so a second device would only add current.
XQb     ibc ibc eb vss            npn13G2 Nx=1
XReb    eb vss vss                rsil w=0.5u l=3.0u

* trim resistors, 600 ohm each, set the base-side trim step
XRsd    ibc trimd vss             rhigh w=2u l=0.73u
XRsr    ibc trimr vss             rhigh w=2u l=0.73u

.ends detcore
