* ---------------------------------------------------------------------------
* mems.sp                  capacitive MEMS sensor model for benches
* ---------------------------------------------------------------------------
* DCS is a control voltage, 1 V per fF of signal. The electrode capacitors are
* charge conserving (i = d(C*v)/dt), so a signal step moves charge only while
* the readout holds the electrodes.

.subckt mems PM E1 E2 DCS VSS cmis=20f

* sensor electrodes
B1   PM E1  I = ddt((1p + (cmis + 1f*v(DCS))/2) * v(PM, E1))
B2   PM E2  I = ddt((1p - (cmis + 1f*v(DCS))/2) * v(PM, E2))

* bond-pad parasitics
CPE1 E1 VSS 3p
CPE2 E2 VSS 3p
CPPM PM VSS 3p

.ends mems
