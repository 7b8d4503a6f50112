* ---------------------------------------------------------------------------
* decc_sw.sp               DECC storage pair and far-plate switches
* ---------------------------------------------------------------------------
* The charge on INP and INN depends only on each far plate's voltage while
* the PGA samples (end of PH1) and while STB decides (PH2). Both switches are
* closed then, so injection at their opening is driven out before it counts.

.subckt decc_sw INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS

* storage pair, near plates on the CSA inputs
* Each plate is drawn 0.7 fF short of Coff' = 128 fF, because the drawn top
* plate adds that much fringe to its own bottom plate in the extraction.
XCP   INP  FARP cap_cmim w=9.16u l=9.16u    ; 127.3 fF: 1.5 fF/um^2 x 83.91 um^2 + 0.04 fF/um x 36.64 um
XCN   INN  FARN cap_cmim w=9.16u l=9.16u    ; matched twin of XCP

* INP half: TAP on PH1D, then VREF (or VREF1 while searching) on PH2
XSP1N FARP PH1D  TAP   VSS  sg13_hv_nmos w=1u l=0.45u ng=1       ; TG, any tap from 0 to VEXC
XSP1P FARP PH1DB TAP   AVDD sg13_hv_pmos w=2u l=0.45u ng=1       ; twice XSP1N, PMOS mobility
XSP2N FARP REFON VREF  VSS  sg13_hv_nmos w=1u l=0.45u ng=1       ; TG at mid-scale
XSP2P FARP REFONB VREF AVDD sg13_hv_pmos w=2u l=0.45u ng=1       ; as XSP1P
XSP3N FARP SRCON VREF1 VSS  sg13_hv_nmos w=1u l=0.45u ng=1       ; as XSP1N
XSP3P FARP SRCONB VREF1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1      ; as XSP1P

* INN half: VREF on PH1D, then TAP on PH2
XSN1N FARN PH1D  VREF  VSS  sg13_hv_nmos w=1u l=0.45u ng=1       ; as XSP1N, matched side
XSN1P FARN PH1DB VREF  AVDD sg13_hv_pmos w=2u l=0.45u ng=1       ; as XSP1P
XSN2N FARN PH2   TAP   VSS  sg13_hv_nmos w=1u l=0.45u ng=1       ; as XSP1N
XSN2P FARN PH2B  TAP   AVDD sg13_hv_pmos w=2u l=0.45u ng=1       ; as XSP1P

* PH2 steering: REFON = PH2 and not SRCH, SRCON = PH2 and SRCH
XGA1  REFONB PH2   GA    VSS  sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND, drives two switch gates
XGA2  GA     SRCHB VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1     ; series pair of the NAND
XGA3  REFONB PH2   AVDD  AVDD sg13_hv_pmos w=1u l=0.45u ng=1     ; NAND pull-up, one gate load
XGA4  REFONB SRCHB AVDD  AVDD sg13_hv_pmos w=1u l=0.45u ng=1     ; NAND pull-up
XGA5  REFON  REFONB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1     ; inverter
XGA6  REFON  REFONB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   ; inverter pull-down
XGB1  SRCONB PH2   GB    VSS  sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND, drives two switch gates
XGB2  GB     SRCH  VSS   VSS  sg13_hv_nmos w=1u l=0.45u ng=1     ; series pair of the NAND
XGB3  SRCONB PH2   AVDD  AVDD sg13_hv_pmos w=1u l=0.45u ng=1     ; NAND pull-up, one gate load
XGB4  SRCONB SRCH  AVDD  AVDD sg13_hv_pmos w=1u l=0.45u ng=1     ; NAND pull-up
XGB5  SRCON  SRCONB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1     ; inverter
XGB6  SRCON  SRCONB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   ; inverter pull-down

.ends decc_sw
