* ==============================================================================
* bursts.sp   Stepped 79 GHz bursts from a 100 ohm differential source
* ==============================================================================

* Steps of -32, -30, -20 and -10 dBm add in series from burst_start, which the
* including deck sets to a whole number of RF periods. The -30 dBm step is
* 35 ns long, because it starts from the settled -32 dBm one; the others are
* 40 ns. A deck that stops early reads only the bursts that have ended.
.param end_32 = {burst_start + 40n}
.param end_30 = {burst_start + 75n}
.param end_20 = {burst_start + 115n}
.param end_10 = {burst_start + 155n}

Vp32    srcp  p1 sin(0 11.2335m 79e9 {burst_start})
Vp30    p1    p2 sin(0 2.9086m  79e9 {end_32})
Vp20    p2    p3 sin(0 30.5793m 79e9 {end_30})
Vp10    p3    0  sin(0 96.6996m 79e9 {end_20})
Vn32    srcn  n1 sin(0 -11.2335m 79e9 {burst_start})
Vn30    n1    n2 sin(0 -2.9086m  79e9 {end_32})
Vn20    n2    n3 sin(0 -30.5793m 79e9 {end_30})
Vn10    n3    0  sin(0 -96.6996m 79e9 {end_20})
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50

.csparam burst_start = {burst_start}
.csparam end_32 = {end_32}
.csparam end_30 = {end_30}
.csparam end_20 = {end_20}
.csparam end_10 = {end_10}
