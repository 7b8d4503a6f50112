* ---------------------------------------------------------------------------
* pga.sp                   switched-capacitor PGA, 1 to 8 V/V
* ---------------------------------------------------------------------------

.subckt pga AVDD VSS VIP VIN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B
+ G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0

XOTA AVDD VSS SUMP SUMN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B pga_ota
XSW  VIP VIN SUMP SUMN OUTP OUTN VOCM PH1 PH1B PH2 PH2B
+    G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0 AVDD VSS pga_sw

.ends pga
