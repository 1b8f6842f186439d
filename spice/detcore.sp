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

* Termination at the port, about 94 ohm a side. With the emitter branches
* in parallel each line sees about 50 ohm, so the input is 100 ohm
* differential and 25 ohm common mode. 5.5 um gave the best worst corner
* that the response allows; a shorter Rt buys return loss only by lowering
* the port voltage, which the trim step and the noise row cannot spare.
XRtp    rfp vss vss               rsil w=0.5u l=5.5u
XRtn    rfn vss vss               rsil w=0.5u l=5.5u

* Coupling, each line to one base and the other emitter. Each plate's
* bottom (second terminal) sits on the device side: a fF there costs about
* as much return loss as on the port (0.26 to 0.30 dB), and the schematic
* search read 0.05 to 0.1 dB more than with the bottoms on the port. The
* base plates are 8 um (110 fF against about 5 fF of base) and the emitter
* plates 11 um (13 ohm at 81 GHz against Re), so the base-emitter voltage at
* 79 GHz stays within 0.1 dB of that of the former 17 um plates.
XCb1    rfp b1                    cap_cmim w=8u l=8u
XCe2    rfp e2                    cap_cmim w=11u l=11u
XCb2    rfn b2                    cap_cmim w=8u l=8u
XCe1    rfn e1                    cap_cmim w=11u l=11u

* Emitter resistors, about 160 ohm, for DC degeneration. The line is
* terminated by Rt, so Re only needs to lift the emitter node well above the
* plate's reactance. Longer Re costs response through degeneration. 10.5 um,
* because with 9.5 or 10 um one operating point of the ppe code search
* stopped at slow_cold or fast_hot (NaN in the kit's HBT self-heating
* limiter, then timestep too small), while 9.0 and 10.5 um converged at both.
XRe1    e1 vss vss                rsil w=0.5u l=10.5u
XRe2    e2 vss vss                rsil w=0.5u l=10.5u

* base feed from the detector trim node, 1.0 kohm
XRb1    trimd b1 vss              rhigh w=1u l=0.58u
XRb2    trimd b2 vss              rhigh w=1u l=0.58u

* Load 820 ohm, so V_ref = 2 Ro I1 is about 30 mV, and 1 pF RF bypass. Ro
* was lengthened from 108 um to win back the response that the matched port
* gives up; the trim step scales with Ro too, so its ratio to V(-40) holds.
XRo     vdd det vss               rsil w=1u l=117u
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
XRe3a   e3a vss vss               rsil w=0.5u l=10.5u
XRe3b   e3b vss vss               rsil w=0.5u l=10.5u
XRe3c   e3c vss vss               rsil w=0.5u l=10.5u
XRe3d   e3d vss vss               rsil w=0.5u l=10.5u
XRe3e   e3e vss vss               rsil w=0.5u l=10.5u
XRe3f   e3f vss vss               rsil w=0.5u l=10.5u
XRe3g   e3g vss vss               rsil w=0.5u l=10.5u
XRe3h   e3h vss vss               rsil w=0.5u l=10.5u
XRe4a   e4a vss vss               rsil w=0.5u l=10.5u
XRe4b   e4b vss vss               rsil w=0.5u l=10.5u
XRe4c   e4c vss vss               rsil w=0.5u l=10.5u
XRe4d   e4d vss vss               rsil w=0.5u l=10.5u
XRe4e   e4e vss vss               rsil w=0.5u l=10.5u
XRe4f   e4f vss vss               rsil w=0.5u l=10.5u
XRe4g   e4g vss vss               rsil w=0.5u l=10.5u
XRe4h   e4h vss vss               rsil w=0.5u l=10.5u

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
XRoa    vdd rep vss               rsil w=1u l=117u
XRob    vdd rep vss               rsil w=1u l=117u
XRoc    vdd rep vss               rsil w=1u l=117u
XRod    vdd rep vss               rsil w=1u l=117u
XRoe    vdd rep vss               rsil w=1u l=117u
XRof    vdd rep vss               rsil w=1u l=117u
XRog    vdd rep vss               rsil w=1u l=117u
XRoh    vdd rep vss               rsil w=1u l=117u
XCfr    rep vss                   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, same Re as the pairs
* One diode device is enough. Its Vbe error and noise reach both trim nodes
* alike and cancel in rep - det, so a second device would only add current.
XQb     ibc ibc eb vss            npn13G2 Nx=1
XReb    eb vss vss                rsil w=0.5u l=10.5u

* trim resistors, 600 ohm each, set the base-side trim step
XRsd    ibc trimd vss             rhigh w=2u l=0.73u
XRsr    ibc trimr vss             rhigh w=2u l=0.73u

.ends detcore
