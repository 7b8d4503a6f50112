* ---------------------------------------------------------------------------
* csa_ota.sp               CSA folded-cascode OTA with SC CMFB
* ---------------------------------------------------------------------------

.subckt csa_ota AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B

* ------------------------------------------------------------------ input pair
* Cross-quad: the A and B halves of each side sit on opposite diagonals.
XM1A  FN   INP  TAIL VSS  sg13_hv_nmos w=10u l=1u ng=1     ; 20 uA a side, 235 uS for noise
XM1B  FN   INP  TAIL VSS  sg13_hv_nmos w=10u l=1u ng=1     ; twin of XM1A, cross-quad
XM2A  FP   INN  TAIL VSS  sg13_hv_nmos w=10u l=1u ng=1     ; twin of XM1A, cross-quad
XM2B  FP   INN  TAIL VSS  sg13_hv_nmos w=10u l=1u ng=1     ; twin of XM1A, cross-quad
XM0   TAIL IBN  VSS  VSS  sg13_hv_nmos w=16u l=2u ng=2     ; 40 uA, 8x master, two 8u fingers

* ------------------------------------------------------------------ folded cascode
XMP1  FP   VBP  AVDD AVDD sg13_hv_pmos w=24u l=2u ng=3     ; 35 uA, 0.4 V Vov keeps gm low, 8u fingers
XMP2  FN   VBP  AVDD AVDD sg13_hv_pmos w=24u l=2u ng=3     ; twin of XMP1
XMP3  OUTP VBPC FP   AVDD sg13_hv_pmos w=8u  l=1u ng=1     ; short l, high folding pole
XMP4  OUTN VBPC FN   AVDD sg13_hv_pmos w=8u  l=1u ng=1     ; twin of XMP3
XMN3  OUTP VBNC DP   VSS  sg13_hv_nmos w=8u  l=2u ng=1     ; long l for A0
XMN4  OUTN VBNC DN   VSS  sg13_hv_nmos w=8u  l=2u ng=1     ; twin of XMN3
XMN1  DP   CMFB VSS  VSS  sg13_hv_nmos w=6u  l=2u ng=1     ; 15 uA at master density
XMN2  DN   CMFB VSS  VSS  sg13_hv_nmos w=6u  l=2u ng=1     ; twin of XMN1

* ------------------------------------------------------------------ bias
XMB1  IBN  IBN  VSS  VSS  sg13_hv_nmos w=2u   l=2u ng=1    ; master, 5 uA from the bias cell
XMB2  VBP  IBN  VSS  VSS  sg13_hv_nmos w=2u   l=2u ng=1    ; 1x master into the PMOS diode
XMB3  VBP  VBP  AVDD AVDD sg13_hv_pmos w=3.5u l=2u ng=1    ; 1/7 of XMP1
XMB4  VBNC VBP  AVDD AVDD sg13_hv_pmos w=3.5u l=2u ng=1    ; as XMB3, feeds the NMOS cascode bias
XMB5  VBNC VBNC VSS  VSS  sg13_hv_nmos w=1u   l=7u ng=1    ; sink Vds about 0.5 V
XMB6  VBPC IBN  VSS  VSS  sg13_hv_nmos w=2u   l=2u ng=1    ; 1x master into XMB7
XMB7  VBPC VBPC AVDD AVDD sg13_hv_pmos w=1u   l=3.5u ng=1  ; source Vsd about 0.55 V

* ------------------------------------------------------------------ SC CMFB
* The sinks run at the master's current density, so IBN is the reference that
* puts the output common mode on VOCM.
XCC1  OUTP CMFB cap_cmim w=8.1u l=8.1u                     ; 100 fF sense
XCC2  OUTN CMFB cap_cmim w=8.1u l=8.1u                     ; twin of XCC1
XCS1  AP   BP   cap_cmim w=8.1u l=8.1u                     ; 100 fF, halves the CM error a period
XCS2  AN   BN   cap_cmim w=8.1u l=8.1u                     ; twin of XCS1

* refresh on PH1
XS1N  AP   PH1  VOCM VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; small, low charge injection
XS1P  AP   PH1B VOCM AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1  ; as XS1N, balanced injection
XS2N  AN   PH1  VOCM VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N
XS2P  AN   PH1B VOCM AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1  ; as XS1P
XS3   BP   PH1  IBN  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N
XS4   BN   PH1  IBN  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N

* share with the sense caps on PH2
XS5N  AP   PH2  OUTP VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N
XS5P  AP   PH2B OUTP AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1  ; as XS1P
XS6N  AN   PH2  OUTN VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N
XS6P  AN   PH2B OUTN AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1  ; as XS1P
XS7   BP   PH2  CMFB VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N
XS8   BN   PH2  CMFB VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XS1N

.ends csa_ota
