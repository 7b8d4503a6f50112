* ---------------------------------------------------------------------------
* pga_sw.sp                PGA capacitor arrays, gain and CDS switches
* ---------------------------------------------------------------------------

.subckt pga_sw VIP VIN SUMP SUMN OUTP OUTN VOCM PH1 PH1B PH2 PH2B
+ G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0 AVDD VSS

* input array, SUMP
XCIP   SUMP VIP cap_cmim w=6.38u l=6.38u  $ 62 fF fixed part, equal to the feedback capacitor
XCP0_0  SUMP AP0 cap_cmim w=3u l=3u
XCP1_0  SUMP AP1 cap_cmim w=3u l=3u
XCP1_1  SUMP AP1 cap_cmim w=3u l=3u
XCP2_0  SUMP AP2 cap_cmim w=3u l=3u
XCP2_1  SUMP AP2 cap_cmim w=3u l=3u
XCP2_2  SUMP AP2 cap_cmim w=3u l=3u
XCP2_3  SUMP AP2 cap_cmim w=3u l=3u
XCP3_0  SUMP AP3 cap_cmim w=3u l=3u
XCP3_1  SUMP AP3 cap_cmim w=3u l=3u
XCP3_2  SUMP AP3 cap_cmim w=3u l=3u
XCP3_3  SUMP AP3 cap_cmim w=3u l=3u
XCP3_4  SUMP AP3 cap_cmim w=3u l=3u
XCP3_5  SUMP AP3 cap_cmim w=3u l=3u
XCP3_6  SUMP AP3 cap_cmim w=3u l=3u
XCP3_7  SUMP AP3 cap_cmim w=3u l=3u
XCP4_0  SUMP AP4 cap_cmim w=3u l=3u
XCP4_1  SUMP AP4 cap_cmim w=3u l=3u
XCP4_2  SUMP AP4 cap_cmim w=3u l=3u
XCP4_3  SUMP AP4 cap_cmim w=3u l=3u
XCP4_4  SUMP AP4 cap_cmim w=3u l=3u
XCP4_5  SUMP AP4 cap_cmim w=3u l=3u
XCP4_6  SUMP AP4 cap_cmim w=3u l=3u
XCP4_7  SUMP AP4 cap_cmim w=3u l=3u
XCP4_8  SUMP AP4 cap_cmim w=3u l=3u
XCP4_9  SUMP AP4 cap_cmim w=3u l=3u
XCP4_10 SUMP AP4 cap_cmim w=3u l=3u
XCP4_11 SUMP AP4 cap_cmim w=3u l=3u
XCP4_12 SUMP AP4 cap_cmim w=3u l=3u
XCP4_13 SUMP AP4 cap_cmim w=3u l=3u
XCP4_14 SUMP AP4 cap_cmim w=3u l=3u
XCP4_15 SUMP AP4 cap_cmim w=3u l=3u

* gain selection, SUMP
XGP0N  AP0 G0  VIP  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGP0P  AP0 GB0 VIP  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XGP0R  AP0 GB0 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGP1N  AP1 G1  VIP  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGP1P  AP1 GB1 VIP  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XGP1R  AP1 GB1 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGP2N  AP2 G2  VIP  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGP2P  AP2 GB2 VIP  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XGP2R  AP2 GB2 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGP3N  AP3 G3  VIP  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XGP3P  AP3 GB3 VIP  AVDD sg13_hv_pmos w=4u l=0.45u ng=1
XGP3R  AP3 GB3 VOCM VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XGP4N  AP4 G4  VIP  VSS  sg13_hv_nmos w=4u l=0.45u ng=1
XGP4P  AP4 GB4 VIP  AVDD sg13_hv_pmos w=8u l=0.45u ng=1
XGP4R  AP4 GB4 VOCM VSS  sg13_hv_nmos w=4u l=0.45u ng=1

* feedback capacitor and CDS switches, SUMP
XCFP   SUMP FBN cap_cmim w=6.38u l=6.38u
XAZPN  SUMP PH1  OUTN VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XAZPP  SUMP PH1B OUTN AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XFRPN  FBN  PH1  VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XFRPP  FBN  PH1B VOCM AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XFOPN  FBN  PH2  OUTN VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XFOPP  FBN  PH2B OUTN AVDD sg13_hv_pmos w=4u l=0.45u ng=1

* input array, SUMN
XCIN   SUMN VIN cap_cmim w=6.38u l=6.38u  $ 62 fF fixed part, equal to the feedback capacitor
XCN0_0  SUMN AN0 cap_cmim w=3u l=3u
XCN1_0  SUMN AN1 cap_cmim w=3u l=3u
XCN1_1  SUMN AN1 cap_cmim w=3u l=3u
XCN2_0  SUMN AN2 cap_cmim w=3u l=3u
XCN2_1  SUMN AN2 cap_cmim w=3u l=3u
XCN2_2  SUMN AN2 cap_cmim w=3u l=3u
XCN2_3  SUMN AN2 cap_cmim w=3u l=3u
XCN3_0  SUMN AN3 cap_cmim w=3u l=3u
XCN3_1  SUMN AN3 cap_cmim w=3u l=3u
XCN3_2  SUMN AN3 cap_cmim w=3u l=3u
XCN3_3  SUMN AN3 cap_cmim w=3u l=3u
XCN3_4  SUMN AN3 cap_cmim w=3u l=3u
XCN3_5  SUMN AN3 cap_cmim w=3u l=3u
XCN3_6  SUMN AN3 cap_cmim w=3u l=3u
XCN3_7  SUMN AN3 cap_cmim w=3u l=3u
XCN4_0  SUMN AN4 cap_cmim w=3u l=3u
XCN4_1  SUMN AN4 cap_cmim w=3u l=3u
XCN4_2  SUMN AN4 cap_cmim w=3u l=3u
XCN4_3  SUMN AN4 cap_cmim w=3u l=3u
XCN4_4  SUMN AN4 cap_cmim w=3u l=3u
XCN4_5  SUMN AN4 cap_cmim w=3u l=3u
XCN4_6  SUMN AN4 cap_cmim w=3u l=3u
XCN4_7  SUMN AN4 cap_cmim w=3u l=3u
XCN4_8  SUMN AN4 cap_cmim w=3u l=3u
XCN4_9  SUMN AN4 cap_cmim w=3u l=3u
XCN4_10 SUMN AN4 cap_cmim w=3u l=3u
XCN4_11 SUMN AN4 cap_cmim w=3u l=3u
XCN4_12 SUMN AN4 cap_cmim w=3u l=3u
XCN4_13 SUMN AN4 cap_cmim w=3u l=3u
XCN4_14 SUMN AN4 cap_cmim w=3u l=3u
XCN4_15 SUMN AN4 cap_cmim w=3u l=3u

* gain selection, SUMN
XGN0N  AN0 G0  VIN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGN0P  AN0 GB0 VIN  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XGN0R  AN0 GB0 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGN1N  AN1 G1  VIN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGN1P  AN1 GB1 VIN  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XGN1R  AN1 GB1 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGN2N  AN2 G2  VIN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGN2P  AN2 GB2 VIN  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XGN2R  AN2 GB2 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XGN3N  AN3 G3  VIN  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XGN3P  AN3 GB3 VIN  AVDD sg13_hv_pmos w=4u l=0.45u ng=1
XGN3R  AN3 GB3 VOCM VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XGN4N  AN4 G4  VIN  VSS  sg13_hv_nmos w=4u l=0.45u ng=1
XGN4P  AN4 GB4 VIN  AVDD sg13_hv_pmos w=8u l=0.45u ng=1
XGN4R  AN4 GB4 VOCM VSS  sg13_hv_nmos w=4u l=0.45u ng=1

* feedback capacitor and CDS switches, SUMN
XCFN   SUMN FBP cap_cmim w=6.38u l=6.38u
XAZNN  SUMN PH1  OUTP VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XAZNP  SUMN PH1B OUTP AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XFRNN  FBP  PH1  VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XFRNP  FBP  PH1B VOCM AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XFONN  FBP  PH2  OUTP VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XFONP  FBP  PH2B OUTP AVDD sg13_hv_pmos w=4u l=0.45u ng=1

* wire loads and MIM bottom plates (estimates)
XCW1  SUMP VSS cparasitic c=4f
XCW2  SUMN VSS cparasitic c=4f
XCW3  FBN  VSS cparasitic c=2f
XCW4  FBP  VSS cparasitic c=2f
XCW5  AP0  VSS cparasitic c=1.1f
XCW6  AP1  VSS cparasitic c=1.3f
XCW7  AP2  VSS cparasitic c=1.6f
XCW8  AP3  VSS cparasitic c=2.2f
XCW9  AP4  VSS cparasitic c=3.4f
XCW10 AN0  VSS cparasitic c=1.1f
XCW11 AN1  VSS cparasitic c=1.3f
XCW12 AN2  VSS cparasitic c=1.6f
XCW13 AN3  VSS cparasitic c=2.2f
XCW14 AN4  VSS cparasitic c=3.4f

.ends pga_sw
