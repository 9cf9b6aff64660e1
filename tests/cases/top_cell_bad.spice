* Top cells that deck::core_params must refuse (tests/deck.test): one without an
* Xcore, one whose Xcore is another cell, one with two Xcore lines.
.subckt nocore RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
Xc RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl}
.ends nocore

.subckt othercore RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 lna_core rcl={rcl}
.ends othercore

.subckt twocores RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl}
XCORE RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl} lt=1n
.ends twocores
