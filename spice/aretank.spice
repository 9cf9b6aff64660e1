* aretank: the top level of the IP.
*   RFIN pad -> protect (tank Lt || trim bank, clamps at X) and -> lna (Cb, Lg, core)
*   power_clamp across VDD-VSS.
* Ports: RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0
.include coil.spice
.include lna.spice
.include protect.spice

* aretank_core has the protection's pad terminal (PROT) as a port of its own, so
* that the rf bench can join it to the pad through a link that it switches with
* `alter`: the same LNA instance, and the same mismatch draw, with and without
* protection. In the product (aretank below) PROT is the pad itself.
* It has the power clamp's VDD terminal (VDDPC) as a port of its own too, so that
* the function bench can read the whole clamp cell's current through an ammeter
* of its own between VDD and VDDPC (the drawn cell's devices have no fixed names
* in its extracted netlist). In the product VDDPC is VDD itself.
* Parameter rcl: the clamps' series resistance, passed down to protect.
* Parameters of the product, passed down to protect and lna (spice/protect.spice and
* spice/lna.spice give each one's meaning and the reason for its default): fq (the
* coils' Q frequency), lt, lg, ls, ld (the coils), cbw, cow, cpw (the sides of the
* MIMs Cb, Co, Cp). The defaults are the 5.5 GHz product's values, the same as the
* levels' own; aretank58 (spice/aretank58.spice) gives the 5.8 GHz variant's.
.subckt aretank_core RFIN PROT RFOUT VDD VDDPC VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3 fq=5.5e9 lt=1.25n lg=2.0n ls=0.22n ld=2.6n cbw=60u cow=11.5u cpw=14.5u
* Estimated pad and wire loads (the kit's bondpad model is empty): an RF pad of
* about 60x60 um on top metal with its ESD-free pad ring, 60 fF; the supply and
* static pads 80 fF each.
XCrfin RFIN VSS cparasitic C=60f
XCvdd VDD VSS cparasitic C=80f
XCiref IREF VSS cparasitic C=80f
XCt2 TRIM2 VSS cparasitic C=80f
XCt1 TRIM1 VSS cparasitic C=80f
XCt0 TRIM0 VSS cparasitic C=80f
Xprot PROT VDD VSS TRIM2 TRIM1 TRIM0 protect rcl={rcl} lt={lt} fq={fq}
Xlna RFIN RFOUT VDD VSS IREF lna fq={fq} lg={lg} ls={ls} ld={ld} cbw={cbw} cow={cow} cpw={cpw}
Xpc VDDPC VSS power_clamp
.ends aretank_core

.subckt aretank RFIN RFOUT VDD VSS IREF TRIM2 TRIM1 TRIM0 rcl=1e-3
Xcore RFIN RFIN RFOUT VDD VDD VSS IREF TRIM2 TRIM1 TRIM0 aretank_core rcl={rcl}
.ends aretank
