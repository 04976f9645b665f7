* ==============================================================================================
* .spiceinit  kit device models for plain ngspice runs here
* ==============================================================================================
* ngspice reads this file when it starts in this folder, ahead of any in HOME. The kit is
* reached through $PDK_ROOT, which ngspice expands in these lines.

* PSP, resistor and varactor models
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'

* one thread a run
set num_threads=1
