* ---------------------------------------------------------------------------
* exc_drv.sp               proof-mass excitation driver, VEXC swing
* ---------------------------------------------------------------------------
* The output swings exactly from VSS to VEXC, so the sensor charge follows the
* same reference as the DECC string. AVDD only biases the n-well.

.subckt exc_drv VEXC VSS AVDD IN OUT

XMP1  OUT  IN   VEXC AVDD sg13_hv_pmos w=20u  l=0.45u ng=4  ; 5 pF in about 10 ns
XMN1  OUT  IN   VSS  VSS  sg13_hv_nmos w=10u  l=0.45u ng=2  ; half of XMP1, NMOS mobility

* wiring (estimate)
XCW1  OUT  VSS  cparasitic c=20f

.ends exc_drv
