* ---------------------------------------------------------------------------
* bias.sp                  constant-gm bias cell and VOCM divider
* ---------------------------------------------------------------------------

.subckt bias AVDD VSS IBN_CSA IBN_PGA VOCM

* ------------------------------------------------------------------ core
XMN1  VBN  VBN  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1      ; unit diode
XMN2  VBP  VBN  VRS  VSS  sg13_hv_nmos w=4u l=2u ng=1      ; K = 4 as four units
XMN3  VBP  VBN  VRS  VSS  sg13_hv_nmos w=4u l=2u ng=1      ; as XMN2, unit of K = 4
XMN4  VBP  VBN  VRS  VSS  sg13_hv_nmos w=4u l=2u ng=1      ; as XMN2, unit of K = 4
XMN5  VBP  VBN  VRS  VSS  sg13_hv_nmos w=4u l=2u ng=1      ; as XMN2, unit of K = 4
XRS   VRS  VSS  VSS  rppd w=1u l=86u b=0                   ; 22 kohm sets 5 uA a branch
XMP1  VBN  VBP  AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1      ; long l, low Vds error
XMP2  VBP  VBP  AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1      ; twin of XMP1, 1:1 mirror

* ------------------------------------------------------------------ outputs
XMP3  IBN_CSA VBP AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1    ; 5 uA into the OTA master
XMP4  IBN_PGA VBP AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1    ; as XMP3, 5 uA into the PGA master

* ------------------------------------------------------------------ start-up
* With the cell off, VST sits high and XMS1 pulls current from VBP into VBN.
* Once VBN rises, XMS2 takes VST low and XMS1 turns off.
XMS3  VST  VSS  AVDD AVDD sg13_hv_pmos w=0.5u l=60u ng=1   ; weak pull-up, 0.5 uA
XMS2  VST  VBN  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1      ; unit density, beats XMS3
XMS1  VBP  VST  VBN  VSS  sg13_hv_nmos w=1u l=1u ng=1      ; injector

* ------------------------------------------------------------------ VOCM
XRT   AVDD VOCM VSS  rhigh w=0.5u l=250u b=0               ; 0.7 Mohm, 2.4 uA
XRB   VOCM VSS  VSS  rhigh w=0.5u l=250u b=0               ; twin of XRT, VOCM at AVDD/2
XCT   AVDD VOCM cap_cmim w=40u l=40u                       ; 2.4 pF to each rail tracks AVDD/2
XCB   VOCM VSS  cap_cmim w=40u l=40u                       ; twin of XCT

.ends bias
