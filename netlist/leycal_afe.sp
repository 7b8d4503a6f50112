* ---------------------------------------------------------------------------
* leycal_afe.sp              Leycal channel, analog top level
* ---------------------------------------------------------------------------
* Ports named lg_* are DVDD-level logic pins. Nets inside are AVDD-level,
* each with its complement (suffix B).

.subckt leycal_afe AVDD DVDD VSS VEXC INP INN PM lg_ph1a lg_ph1 lg_ph1d lg_ph2 lg_exc lg_stb lg_srch lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_g4 lg_g3 lg_g2 lg_g1 lg_g0 lg_cmp

* bias and common mode
Xbias      AVDD VSS IBN_CSA IBN_PGA VOCM bias

* level shifters from the logic
Xls_ph1a   DVDD AVDD VSS lg_ph1a  PH1A  PH1AB  ls_up
Xls_ph1    DVDD AVDD VSS lg_ph1   PH1   PH1B   ls_up
Xls_ph1d   DVDD AVDD VSS lg_ph1d  PH1D  PH1DB  ls_up
Xls_ph2    DVDD AVDD VSS lg_ph2   PH2   PH2B   ls_up
Xls_exc    DVDD AVDD VSS lg_exc   EXC   EXCB   ls_up
Xls_stb    DVDD AVDD VSS lg_stb   STB   STBB   ls_up
Xls_srch   DVDD AVDD VSS lg_srch  SRCH  SRCHB  ls_up
Xls_d9     DVDD AVDD VSS lg_d9    D9    D9B    ls_up
Xls_d8     DVDD AVDD VSS lg_d8    D8    D8B    ls_up
Xls_d7     DVDD AVDD VSS lg_d7    D7    D7B    ls_up
Xls_d6     DVDD AVDD VSS lg_d6    D6    D6B    ls_up
Xls_d5     DVDD AVDD VSS lg_d5    D5    D5B    ls_up
Xls_d4     DVDD AVDD VSS lg_d4    D4    D4B    ls_up
Xls_d3     DVDD AVDD VSS lg_d3    D3    D3B    ls_up
Xls_d2     DVDD AVDD VSS lg_d2    D2    D2B    ls_up
Xls_d1     DVDD AVDD VSS lg_d1    D1    D1B    ls_up
Xls_d0     DVDD AVDD VSS lg_d0    D0    D0B    ls_up
Xls_g4     DVDD AVDD VSS lg_g4    G4    G4B    ls_up
Xls_g3     DVDD AVDD VSS lg_g3    G3    G3B    ls_up
Xls_g2     DVDD AVDD VSS lg_g2    G2    G2B    ls_up
Xls_g1     DVDD AVDD VSS lg_g1    G1    G1B    ls_up
Xls_g0     DVDD AVDD VSS lg_g0    G0    G0B    ls_up

* proof-mass drivers
Xexc_pm    VEXC VSS AVDD EXCB PM  exc_drv
Xexc_pmb   VEXC VSS AVDD EXC  PMB exc_drv

* charge amplifier
Xcsa       AVDD VSS INP INN CSA_OUTP CSA_OUTN VOCM IBN_CSA PMB PH1A PH1AB PH1 PH1B PH2 PH2B csa

* offset trim
Xdac       VEXC VSS TAP VREF VREF1 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+          D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B AVDD decc_dac
Xdecc_sw   INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS decc_sw

* gain stage
Xpga       AVDD VSS CSA_OUTP CSA_OUTN PGA_OUTP PGA_OUTN VOCM IBN_PGA PH1 PH1B PH2 PH2B
+          G4 G3 G2 G1 G0 G4B G3B G2B G1B G0B pga

* comparator and its way back to the logic
Xcmp       AVDD VSS PGA_OUTP PGA_OUTN STB CMP_Q CMP_QB comparator
Xls_cmp    AVDD DVDD VSS CMP_Q lg_cmp ls_dn

.ends leycal_afe
