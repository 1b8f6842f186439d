* ==============================================================================
* trimdac.sp   Binary-weighted steered current trim DAC
* ==============================================================================

.subckt trimdac b0 b1 b2 b3 b4 b5 cal trimd trimr iref vdd vss

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------

* 16 units take iref, so one unit is 58 nA at tt, 44 nA at slow_cold and
* 81 nA at fast_hot (dac bench).
xdiode     iref   iref vss trimdac_sink units=16

* ------------------------------------------------------------------------------
* Weighted sinks
* ------------------------------------------------------------------------------

xsink0     tail0  iref vss trimdac_sink units=1
xsink1     tail1  iref vss trimdac_sink units=2
xsink2     tail2  iref vss trimdac_sink units=4
xsink3     tail3  iref vss trimdac_sink units=8
xsink4     tail4  iref vss trimdac_sink units=16
xsink5     tail5  iref vss trimdac_sink units=32
xsink_cal  tail_cal iref vss trimdac_sink units=1

* ------------------------------------------------------------------------------
* Bit complements
* ------------------------------------------------------------------------------

xinv0      b0n    b0   vdd vss sg13g2_inv_1
xinv1      b1n    b1   vdd vss sg13g2_inv_1
xinv2      b2n    b2   vdd vss sg13g2_inv_1
xinv3      b3n    b3   vdd vss sg13g2_inv_1
xinv4      b4n    b4   vdd vss sg13g2_inv_1
xinv5      b5n    b5   vdd vss sg13g2_inv_1
xinv_cal   caln   cal  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* bit = 1 steers its weight to the replica side (trimr), bit = 0 to trimd
xswr0      trimr  b0   tail0 vss trimdac_switch width=1u fingers=1
xswd0      trimd  b0n  tail0 vss trimdac_switch width=1u fingers=1
xswr1      trimr  b1   tail1 vss trimdac_switch width=2u fingers=1
xswd1      trimd  b1n  tail1 vss trimdac_switch width=2u fingers=1
xswr2      trimr  b2   tail2 vss trimdac_switch width=4u fingers=2
xswd2      trimd  b2n  tail2 vss trimdac_switch width=4u fingers=2
xswr3      trimr  b3   tail3 vss trimdac_switch width=8u fingers=4
xswd3      trimd  b3n  tail3 vss trimdac_switch width=8u fingers=4
xswr4      trimr  b4   tail4 vss trimdac_switch width=16u fingers=8
xswd4      trimd  b4n  tail4 vss trimdac_switch width=16u fingers=8
xswr5      trimr  b5   tail5 vss trimdac_switch width=32u fingers=16
xswd5      trimd  b5n  tail5 vss trimdac_switch width=32u fingers=16

* The half-step unit is dumped to vdd in measurement instead of being cut off,
* so its tail stays biased and cal does not kick trimd when it rises.
xswd_cal   trimd  cal  tail_cal vss trimdac_switch width=1u fingers=1
xswv_cal   vdd    caln tail_cal vss trimdac_switch width=1u fingers=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xwire_trimd trimd vss cparasitic c=20f
xwire_trimr trimr vss cparasitic c=20f
xwire_gate  iref  vss cparasitic c=30f

.ends trimdac

* ==============================================================================
* Weighted sink
* ==============================================================================

* A unit is 1u/40u, drawn as four 1u/10u devices in series; the kit's 3.9 mV um
* gives it a threshold sigma of 0.62 mV. A diode of one unit has gm/ID =
* 14.2 /V at 58 nA and tt, and 19.2 /V at 44 nA and slow_cold (schematic, op
* runs beside dac.sp), so a unit current has a sigma of 0.88 % and 1.2 %.
* A weight of N units is one stack N fingers wide, which has the mismatch of
* N separate units and keeps the netlist small for the long transients.
.subckt trimdac_sink drain gate vss units=1
xm1  drain gate s1  vss sg13_lv_nmos w={units*1u} l=10u ng={units}
+    as={units*0.34p} ad={units*0.34p} ps={units*2.68u} pd={units*2.68u}
xm2  s1    gate s2  vss sg13_lv_nmos w={units*1u} l=10u ng={units}
+    as={units*0.34p} ad={units*0.34p} ps={units*2.68u} pd={units*2.68u}
xm3  s2    gate s3  vss sg13_lv_nmos w={units*1u} l=10u ng={units}
+    as={units*0.34p} ad={units*0.34p} ps={units*2.68u} pd={units*2.68u}
xm4  s3    gate vss vss sg13_lv_nmos w={units*1u} l=10u ng={units}
+    as={units*0.34p} ad={units*0.34p} ps={units*2.68u} pd={units*2.68u}
.ends trimdac_sink

* ==============================================================================
* Steering switch
* ==============================================================================

* Switch width follows the weight (1 um a unit) so that every tail sits at
* the same voltage and the sinks keep equal drain voltages. The length keeps
* the off side's leakage far below a unit at 125 C, and the on side also
* cascodes the sink when trimd or trimr sits high at -40 C.
.subckt trimdac_switch drain gate source vss width=1u fingers=1
xm1  drain gate source vss sg13_lv_nmos w={width} l=0.5u ng={fingers}
+    as={0.34u*width} ad={0.34u*width} ps={2*(width + 0.34u*fingers)} pd={2*(width + 0.34u*fingers)}
.ends trimdac_switch
