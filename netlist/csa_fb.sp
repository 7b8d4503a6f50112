* ---------------------------------------------------------------------------
* csa_fb.sp                CSA feedback caps, reset and cancel pair
* ---------------------------------------------------------------------------

.subckt csa_fb INP INN OUTP OUTN PMB PH1A PH1AB AVDD VSS

* ------------------------------------------------------------------ feedback
XCF1  INP  OUTN cap_cmim w=9.00u l=9.00u                   ; Cf = 125 fF with its wiring, top plate on INP
XCF2  INN  OUTP cap_cmim w=9.00u l=9.00u                   ; twin of XCF1, Cf on INN

* ------------------------------------------------------------------ reset
XRN1  INP  PH1A  OUTN VSS  sg13_hv_nmos w=2u l=0.45u ng=1  ; reset TG, fast reset of Cf
XRP1  INP  PH1AB OUTN AVDD sg13_hv_pmos w=4u l=0.45u ng=1  ; twice XRN1, PMOS mobility
XRN2  INN  PH1A  OUTP VSS  sg13_hv_nmos w=2u l=0.45u ng=1  ; as XRN1
XRP2  INN  PH1AB OUTP AVDD sg13_hv_pmos w=4u l=0.45u ng=1  ; as XRP1

* ------------------------------------------------------------------ cancel pair
XCC1  INP  PMB  cap_cmim w=25.77u l=25.77u                 ; Ccc = 1 pF, matches the sensor
XCC2  INN  PMB  cap_cmim w=25.77u l=25.77u                 ; twin of XCC1

.ends csa_fb
