* aretank58: the 5.8 GHz variant of aretank, the top cell of its own product.
* The same six drawn cells, unchanged, and the same SPICE levels (aretank_core,
* protect, lna; spice/aretank.spice): no cell or level is copied. The variant is
* aretank_core with its own coils and undrawn passives, given here as parameters.
* Ports as aretank's: RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0.
* FIRST CUT: the values below are scaled from the 5.5 GHz product and are being
* re-matched at 5.8 GHz.
.include aretank.spice

.subckt aretank58 RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
* fq 5.8 GHz: every coil has Q = 15 at the variant's centre (spice/coil.spice).
* lt 1.124 nH: 1.25 nH x (5.5/5.8)^2, so that the same bank centres the tank at
*   5.8 GHz: every code keeps its detune x.
* lg, ls, ld, cbw, cow, cpw: scaled first cut (lg 2.0 nH, ld 2.6 nH and the MIMs
*   x 0.948; ls x 1.2 for the 18-ohm real part the arm's 26 mS asks at 5.8 GHz).
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl} fq=5.8e9 lt=1.124n lg=1.8n ls=0.26n ld=2.34n cbw=57u cow=11.2u cpw=14.2u
.ends aretank58
