* A small top cell for deck::core_params (tests/deck.test): subckt demo58 gives
* aretank_core its parameters on a line continued with +, beside another cell
* that instantiates the core with other values, and a comment between.
.subckt demo RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl} lt=9n
.ends demo

.subckt demo58 RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
XCrf RFIN VSS cparasitic C=10f
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl} fq=5.8e9
* the coils
+ lt = 1.124n lg=1.8n $ an inline comment
.ends demo58

.subckt plain RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl}
.ends plain
