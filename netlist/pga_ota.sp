* ---------------------------------------------------------------------------
* pga_ota.sp               PGA folded-cascode OTA with SC CMFB
* ---------------------------------------------------------------------------

.subckt pga_ota AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B

* bias master and references
XMB   IBN  IBN  VSS  VSS  sg13_hv_nmos w=2u   l=2u  ng=1  $ 4.9 uA from the bias cell (3.7 to 6.5 uA over corners), long l for mirror accuracy
XMBP  VBP  IBN  VSS  VSS  sg13_hv_nmos w=2u   l=2u  ng=1  $ 1x master into the PMOS reference
XMRP  VBP  VBP  AVDD AVDD sg13_hv_pmos w=4u   l=2u  ng=1  $ 1/3 of the top sources
XMRC  VBNC VBP  AVDD AVDD sg13_hv_pmos w=4u   l=2u  ng=1  $ 1x master into the NMOS cascode stack
XMNC1 VBNC VBNC NCS  VSS  sg13_hv_nmos w=2.7u l=1u  ng=1  $ density of the NMOS cascodes
XMNC2 NCS  VBNC VSS  VSS  sg13_hv_nmos w=1u   l=4u  ng=1  $ about 0.4 V across the bottom sources
XMPM  VBPC IBN  VSS  VSS  sg13_hv_nmos w=2u   l=2u  ng=1  $ 1x master into the PMOS cascode stack
XMPC1 VBPC VBPC PCS  AVDD sg13_hv_pmos w=3.3u l=1u  ng=1  $ density of the PMOS cascodes
XMPC2 PCS  VBPC AVDD AVDD sg13_hv_pmos w=1.5u l=2u  ng=1  $ about 0.3 V across the top sources, for output swing

* input pair and tail
XMT   TAIL IBN  VSS  VSS  sg13_hv_nmos w=6u   l=2u  ng=1  $ 3x master, 14.7 uA tail
XM1   FL   INP  TAIL VSS  sg13_hv_nmos w=10u  l=1u  ng=1  $ about 100 uS at 7.3 uA
XM2   FR   INN  TAIL VSS  sg13_hv_nmos w=10u  l=1u  ng=1  $ about 100 uS at 7.3 uA

* folded cascode
XM3   FL   VBP  AVDD AVDD sg13_hv_pmos w=12u  l=2u  ng=1  $ 3x master, half to each side
XM4   FR   VBP  AVDD AVDD sg13_hv_pmos w=12u  l=2u  ng=1  $ twin of XM3
XM5   OUTN VBPC FL   AVDD sg13_hv_pmos w=10u  l=1u  ng=1  $ folding pole well above the loop's unity gain
XM6   OUTP VBPC FR   AVDD sg13_hv_pmos w=10u  l=1u  ng=1  $ twin of XM5
XM7   OUTN VBNC SL   VSS  sg13_hv_nmos w=4u   l=1u  ng=1  $ 7.3 uA at the XMNC1 density
XM8   OUTP VBNC SR   VSS  sg13_hv_nmos w=4u   l=1u  ng=1  $ twin of XM7
XM9   SL   CMC  VSS  VSS  sg13_hv_nmos w=3u   l=2u  ng=1  $ 1.5 x master, so CMC settles near IBN
XM10  SR   CMC  VSS  VSS  sg13_hv_nmos w=3u   l=2u  ng=1  $ twin of XM9

* common-mode sense
XCSP  CMC  OUTP cap_cmim w=4.25u l=4.25u                  $ 28 fF sense, light output load
XCSN  CMC  OUTN cap_cmim w=4.25u l=4.25u                  $ twin of XCSP

* refresh capacitors, charged to VOCM - IBN in PH1 and shared in PH2
XCRP  RBP  RTP  cap_cmim w=4.25u l=4.25u                  $ 28 fF, equal to XCSP, halves CM error
XCRN  RBN  RTN  cap_cmim w=4.25u l=4.25u                  $ twin of XCRP
XS1N  RTP  PH1  VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ small, low charge injection
XS1P  RTP  PH1B VOCM AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XS1N, balanced injection
XS2N  RTN  PH1  VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N
XS2P  RTN  PH1B VOCM AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XS1P
XS3   RBP  PH1  IBN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N
XS4   RBN  PH1  IBN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N
XS5N  RTP  PH2  OUTP VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N
XS5P  RTP  PH2B OUTP AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XS1P
XS6N  RTN  PH2  OUTN VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N
XS6P  RTN  PH2B OUTN AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XS1P
XS7   RBP  PH2  CMC  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N
XS8   RBN  PH2  CMC  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XS1N

* wire loads and MIM bottom plates (estimates)
XCW1  OUTP VSS  cparasitic c=8f
XCW2  OUTN VSS  cparasitic c=8f
XCW3  FL   VSS  cparasitic c=3f
XCW4  FR   VSS  cparasitic c=3f
XCW5  CMC  VSS  cparasitic c=4f
XCW6  RTP  VSS  cparasitic c=3f
XCW7  RTN  VSS  cparasitic c=3f

.ends pga_ota
