* cdm_src: a lumped field-induced charged-device-model source, of the kind of
* ANSI/ESDA/JEDEC JS-002 for a small device, as three elements:
*   CBODY 6.8 pF  the chip's capacitance to the field plate, charged to v0
*                 (ic: the run must use uic; the chip's body is BODY, its
*                 charge +v0 against the plate)
*   RPOGO 40 ohm  the pogo pin's and the discharge arc's resistance
*   LPOGO 5 nH    the pogo pin's inductance
* The pogo closes onto the zapped pin at t = 0: the run starts from an all-zero
* chip with the plate at -v0 against BODY. Into a 1-ohm target at 500 V it gives
* a peak current of at least 6 A and a 10-90 % rise of at most 250 ps (the cdm
* bench's calibration, cdm_cal: benches/cdm.tcl --cal).
* Ideal R, L and C: this is the tester, not part of the IP.
* Ports: PIN (the pogo's tip), BODY (the chip's body: the IP's VSS).
* Parameter: v0 (the chip's charge against the plate, volt).
.subckt cdm_src PIN BODY v0=500
CBODY BODY PLATE 6.8p ic={v0}
RPOGO PLATE MID 40
LPOGO MID PIN 5n ic=0
.ends cdm_src
