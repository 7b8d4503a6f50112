* ---------------------------------------------------------------------------
* ls_up.sp                 DVDD to AVDD level shifter with buffer
* ---------------------------------------------------------------------------

.subckt ls_up DVDD AVDD VSS A Y YB

* input inverter, DVDD domain
XMI1  AB   A    DVDD DVDD sg13_lv_pmos w=1u   l=0.13u ng=1  ; complement for the right pull-down
XMI2  AB   A    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; half of XMI1 for equal edges

* cross-coupled latch, AVDD domain
XMN1  XB   A    VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1  ; W/L 8.9, wins at 1.08 V gate drive
XMN2  X    AB   VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1  ; twin of XMN1
* XMP1 has half the strength of XMP2, so the latch powers up with Y low while
* DVDD is still below threshold. A balanced latch sat at mid-rail through the
* supply ramp and stopped the channel run where it finally tipped.
XMP1  X    XB   AVDD AVDD sg13_hv_pmos w=0.5u l=2u    ng=1  ; weak, so the pull-downs can flip it
XMP2  XB   X    AVDD AVDD sg13_hv_pmos w=0.5u l=1u    ng=1  ; twice XMP1, sets the power-up state

* output buffers, each sized for a gate bank of up to 2 pF
XMB1  Y    XB   AVDD AVDD sg13_hv_pmos w=4u   l=0.45u ng=1  ; 2 pF in about 5 ns
XMB2  Y    XB   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  ; half of XMB1, NMOS mobility
XMB3  YB   X    AVDD AVDD sg13_hv_pmos w=4u   l=0.45u ng=1  ; as XMB1
XMB4  YB   X    VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  ; as XMB2

* wiring (estimate)
XCW1  X    VSS  cparasitic c=2f
XCW2  XB   VSS  cparasitic c=2f

.ends ls_up
