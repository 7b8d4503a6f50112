* ---------------------------------------------------------------------------
* ls_dn.sp                 AVDD to DVDD level shifter
* ---------------------------------------------------------------------------

.subckt ls_dn AVDD DVDD VSS A Y

* thick-oxide input stage on DVDD, takes an AVDD-level gate
XMI1  AB   A    DVDD DVDD sg13_hv_pmos w=2u   l=0.45u ng=1  ; off for A at AVDD, on for A at 0
XMI2  AB   A    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1  ; weak, trip point near DVDD/2

* restoring inverter
XMO1  Y    AB   DVDD DVDD sg13_lv_pmos w=1u   l=0.13u ng=1  ; drives one logic input
XMO2  Y    AB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; half of XMO1

* wiring (estimate)
XCW1  AB   VSS  cparasitic c=1f

.ends ls_dn
