* ---------------------------------------------------------------------------
* pga_sw.sp                PGA capacitor arrays, gain and CDS switches
* ---------------------------------------------------------------------------

.subckt pga_sw VIP VIN SUMP SUMN OUTP OUTN VOCM PH1 PH1B PH2 PH2B
+ G4 G3 G2 G1 G0 GB4 GB3 GB2 GB1 GB0 AVDD VSS

* input array, SUMP
XCIP   SUMP VIP cap_cmim w=6.38u l=6.38u  $ 62 fF fixed part, equal to the feedback capacitor
XCP0_0  SUMP AP0 cap_cmim w=3u l=3u       $ 14 fF unit, 0.225 V/V gain step
XCP1_0  SUMP AP1 cap_cmim w=3u l=3u       $ as XCP0_0, 2 units for bit 1
XCP1_1  SUMP AP1 cap_cmim w=3u l=3u       $ as XCP0_0, 2 units for bit 1
XCP2_0  SUMP AP2 cap_cmim w=3u l=3u       $ as XCP0_0, 4 units for bit 2
XCP2_1  SUMP AP2 cap_cmim w=3u l=3u       $ as XCP0_0, 4 units for bit 2
XCP2_2  SUMP AP2 cap_cmim w=3u l=3u       $ as XCP0_0, 4 units for bit 2
XCP2_3  SUMP AP2 cap_cmim w=3u l=3u       $ as XCP0_0, 4 units for bit 2
XCP3_0  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_1  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_2  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_3  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_4  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_5  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_6  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP3_7  SUMP AP3 cap_cmim w=3u l=3u       $ as XCP0_0, 8 units for bit 3
XCP4_0  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_1  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_2  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_3  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_4  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_5  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_6  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_7  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_8  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_9  SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_10 SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_11 SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_12 SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_13 SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_14 SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4
XCP4_15 SUMP AP4 cap_cmim w=3u l=3u       $ as XCP0_0, 16 units for bit 4

* gain selection, SUMP
XGP0N  AP0 G0  VIP  VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ base size, drives up to 4 units
XGP0P  AP0 GB0 VIP  AVDD sg13_hv_pmos w=2u l=0.45u ng=1   $ twice XGP0N, PMOS mobility
XGP0R  AP0 GB0 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ as XGP0N, parks plate at VOCM
XGP1N  AP1 G1  VIP  VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ as XGP0N, 2 units
XGP1P  AP1 GB1 VIP  AVDD sg13_hv_pmos w=2u l=0.45u ng=1   $ as XGP0P
XGP1R  AP1 GB1 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ as XGP0R
XGP2N  AP2 G2  VIP  VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ as XGP0N, 4 units
XGP2P  AP2 GB2 VIP  AVDD sg13_hv_pmos w=2u l=0.45u ng=1   $ as XGP0P
XGP2R  AP2 GB2 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ as XGP0R
XGP3N  AP3 G3  VIP  VSS  sg13_hv_nmos w=2u l=0.45u ng=1   $ twice XGP2N for 8 units
XGP3P  AP3 GB3 VIP  AVDD sg13_hv_pmos w=4u l=0.45u ng=1   $ twice XGP3N, PMOS mobility
XGP3R  AP3 GB3 VOCM VSS  sg13_hv_nmos w=2u l=0.45u ng=1   $ as XGP3N, parks plate at VOCM
XGP4N  AP4 G4  VIP  VSS  sg13_hv_nmos w=4u l=0.45u ng=1   $ four times XGP2N for 16 units
XGP4P  AP4 GB4 VIP  AVDD sg13_hv_pmos w=8u l=0.45u ng=1   $ twice XGP4N, PMOS mobility
XGP4R  AP4 GB4 VOCM VSS  sg13_hv_nmos w=4u l=0.45u ng=1   $ as XGP4N, parks plate at VOCM

* feedback capacitor and CDS switches, SUMP
* Cf closes the loop as soon as PH1 falls, not at PH2. A loop left open from
* tick 15 to tick 17 let the outputs run to a rail every period.
XCFP   SUMP FBN cap_cmim w=6.38u l=6.38u  $ 62 fF Cf, gain 1 at code 0
XAZPN  SUMP PH1  OUTN VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ base switch, small injection on SUMP
XAZPP  SUMP PH1B OUTN AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XAZPN, balanced injection
XFRPN  FBN  PH1  VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ base switch, resets Cf to VOCM
XFRPP  FBN  PH1B VOCM AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XFRPN, balanced injection
XFOPN  FBN  PH1B OUTN VSS  sg13_hv_nmos w=2u l=0.45u ng=1  $ twice base, low R in the loop
XFOPP  FBN  PH1  OUTN AVDD sg13_hv_pmos w=4u l=0.45u ng=1  $ twice XFOPN, PMOS mobility

* input array, SUMN
XCIN   SUMN VIN cap_cmim w=6.38u l=6.38u  $ 62 fF fixed part, equal to the feedback capacitor
XCN0_0  SUMN AN0 cap_cmim w=3u l=3u       $ twin of XCP0_0
XCN1_0  SUMN AN1 cap_cmim w=3u l=3u       $ twin of XCP1_0
XCN1_1  SUMN AN1 cap_cmim w=3u l=3u       $ twin of XCP1_1
XCN2_0  SUMN AN2 cap_cmim w=3u l=3u       $ twin of XCP2_0
XCN2_1  SUMN AN2 cap_cmim w=3u l=3u       $ twin of XCP2_1
XCN2_2  SUMN AN2 cap_cmim w=3u l=3u       $ twin of XCP2_2
XCN2_3  SUMN AN2 cap_cmim w=3u l=3u       $ twin of XCP2_3
XCN3_0  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_0
XCN3_1  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_1
XCN3_2  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_2
XCN3_3  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_3
XCN3_4  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_4
XCN3_5  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_5
XCN3_6  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_6
XCN3_7  SUMN AN3 cap_cmim w=3u l=3u       $ twin of XCP3_7
XCN4_0  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_0
XCN4_1  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_1
XCN4_2  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_2
XCN4_3  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_3
XCN4_4  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_4
XCN4_5  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_5
XCN4_6  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_6
XCN4_7  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_7
XCN4_8  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_8
XCN4_9  SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_9
XCN4_10 SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_10
XCN4_11 SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_11
XCN4_12 SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_12
XCN4_13 SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_13
XCN4_14 SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_14
XCN4_15 SUMN AN4 cap_cmim w=3u l=3u       $ twin of XCP4_15

* gain selection, SUMN
XGN0N  AN0 G0  VIN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ twin of XGP0N
XGN0P  AN0 GB0 VIN  AVDD sg13_hv_pmos w=2u l=0.45u ng=1   $ twin of XGP0P
XGN0R  AN0 GB0 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ twin of XGP0R
XGN1N  AN1 G1  VIN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ twin of XGP1N
XGN1P  AN1 GB1 VIN  AVDD sg13_hv_pmos w=2u l=0.45u ng=1   $ twin of XGP1P
XGN1R  AN1 GB1 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ twin of XGP1R
XGN2N  AN2 G2  VIN  VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ twin of XGP2N
XGN2P  AN2 GB2 VIN  AVDD sg13_hv_pmos w=2u l=0.45u ng=1   $ twin of XGP2P
XGN2R  AN2 GB2 VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1   $ twin of XGP2R
XGN3N  AN3 G3  VIN  VSS  sg13_hv_nmos w=2u l=0.45u ng=1   $ twin of XGP3N
XGN3P  AN3 GB3 VIN  AVDD sg13_hv_pmos w=4u l=0.45u ng=1   $ twin of XGP3P
XGN3R  AN3 GB3 VOCM VSS  sg13_hv_nmos w=2u l=0.45u ng=1   $ twin of XGP3R
XGN4N  AN4 G4  VIN  VSS  sg13_hv_nmos w=4u l=0.45u ng=1   $ twin of XGP4N
XGN4P  AN4 GB4 VIN  AVDD sg13_hv_pmos w=8u l=0.45u ng=1   $ twin of XGP4P
XGN4R  AN4 GB4 VOCM VSS  sg13_hv_nmos w=4u l=0.45u ng=1   $ twin of XGP4R

* feedback capacitor and CDS switches, SUMN
XCFN   SUMN FBP cap_cmim w=6.38u l=6.38u  $ twin of XCFP
XAZNN  SUMN PH1  OUTP VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ twin of XAZPN
XAZNP  SUMN PH1B OUTP AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ twin of XAZPP
XFRNN  FBP  PH1  VOCM VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ twin of XFRPN
XFRNP  FBP  PH1B VOCM AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ twin of XFRPP
XFONN  FBP  PH1B OUTP VSS  sg13_hv_nmos w=2u l=0.45u ng=1  $ twin of XFOPN
XFONP  FBP  PH1  OUTP AVDD sg13_hv_pmos w=4u l=0.45u ng=1  $ twin of XFOPP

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
