* ---------------------------------------------------------------------------
* csa.sp                   charge amplifier, OTA with its feedback
* ---------------------------------------------------------------------------

.subckt csa AVDD VSS INP INN OUTP OUTN VOCM IBN PMB PH1A PH1AB PH1 PH1B PH2 PH2B
Xota AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B csa_ota
Xfb  INP INN OUTP OUTN PMB PH1A PH1AB AVDD VSS csa_fb
.ends csa
