* ==============================================================================
* pacing.sp   Time-step pacing after every rising clock edge
* ==============================================================================

* Triangle source that paces the time step for 3 ns after every rising clock
* edge, 25 ps a corner. The StrongARM regenerates from a small imbalance that
* the step control cannot see. In trip.sp at tt its trip point read -8.7 mV
* with a 1 ns step limit, -11.3 mV with 200 ps and -0.30 mV with both 25 ps
* and 10 ps.
Vdecide decide 0 pwl(
+       0 0  50.6n 0  50.625n 1  50.650n 0  50.675n 1  50.700n 0
+       50.725n 1  50.750n 0  50.775n 1  50.800n 0  50.825n 1  50.850n 0
+       50.875n 1  50.900n 0  50.925n 1  50.950n 0  50.975n 1  51.000n 0
+       51.025n 1  51.050n 0  51.075n 1  51.100n 0  51.125n 1  51.150n 0
+       51.175n 1  51.200n 0  51.225n 1  51.250n 0  51.275n 1  51.300n 0
+       51.325n 1  51.350n 0  51.375n 1  51.400n 0  51.425n 1  51.450n 0
+       51.475n 1  51.500n 0  51.525n 1  51.550n 0  51.575n 1  51.600n 0
+       51.625n 1  51.650n 0  51.675n 1  51.700n 0  51.725n 1  51.750n 0
+       51.775n 1  51.800n 0  51.825n 1  51.850n 0  51.875n 1  51.900n 0
+       51.925n 1  51.950n 0  51.975n 1  52.000n 0  52.025n 1  52.050n 0
+       52.075n 1  52.100n 0  52.125n 1  52.150n 0  52.175n 1  52.200n 0
+       52.225n 1  52.250n 0  52.275n 1  52.300n 0  52.325n 1  52.350n 0
+       52.375n 1  52.400n 0  52.425n 1  52.450n 0  52.475n 1  52.500n 0
+       52.525n 1  52.550n 0  52.575n 1  52.600n 0  52.625n 1  52.650n 0
+       52.675n 1  52.700n 0  52.725n 1  52.750n 0  52.775n 1  52.800n 0
+       52.825n 1  52.850n 0  52.875n 1  52.900n 0  52.925n 1  52.950n 0
+       52.975n 1  53.000n 0  53.025n 1  53.050n 0  53.075n 1  53.100n 0
+       53.125n 1  53.150n 0  53.175n 1  53.200n 0  53.225n 1  53.250n 0
+       53.275n 1  53.300n 0  53.325n 1  53.350n 0  53.375n 1  53.400n 0
+       53.425n 1  53.450n 0  53.475n 1  53.500n 0  53.525n 1  53.550n 0
+       53.575n 1  53.600n 0  100n 0
+       ) r=0
Rdecide decide 0 1k
