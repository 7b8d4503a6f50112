Leycal DECC tap settling into code 513 from both ends of the range

* ---------------------------------------------------------------------------
* tap.sp                     DECC tap settling, PMOS half near mid-scale
* ---------------------------------------------------------------------------
* Codes just above 512 are the slowest of the PMOS half, whose switches
* pass about 1.25 V with their wells on VEXC. Two changes into 513 bound its
* settling. From 1023 the tap and every node of the new path start high and
* discharge through the PMOS path. From 0 the tap charges 1.25 V through it,
* with every switch near its threshold. Code 0 is held for 1 us before the
* second change.

* Every node gets 1e-12 S to ground. Tree nodes between off switches are
* otherwise held only by leakage.
.options rshunt=1e12

* ------------------------------------------------------------------ supplies
* DC supplies, so the run starts from an operating point
VAVDD      avdd_src 0 {vdd}
RAVDD      avdd_src AVDD 1
VDVDD      dvdd_src 0 {dvdd}
RDVDD      dvdd_src DVDD 1
VVEXC      vexc_src 0 2.5
RVEXC      vexc_src VEXC 10
CVEXC      VEXC 0 100n       ; decoupling at the VEXC pin

* ------------------------------------------------------------------ logic pins
* PH1D high and PH2 low for the whole run (ticks 2 to 15), with the search on
Vph1d      drv_ph1d 0 {dvdd}
Vph2       drv_ph2  0 0
Vsrch      drv_srch 0 {dvdd}

* code 1023, then 513 at 0.5 us, 0 at 5 us and 513 again at 6 us
Vd9        drv_d9 0 pwl(0 {dvdd} 5.000u {dvdd} 5.002u 0 6.000u 0 6.002u {dvdd})
Vd8        drv_d8 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd7        drv_d7 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd6        drv_d6 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd5        drv_d5 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd4        drv_d4 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd3        drv_d3 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd2        drv_d2 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd1        drv_d1 0 pwl(0 {dvdd} 0.500u {dvdd} 0.502u 0)
Vd0        drv_d0 0 pwl(0 {dvdd} 5.000u {dvdd} 5.002u 0 6.000u 0 6.002u {dvdd})

* each pin through the driving cell's resistance
Rlg_ph1d   drv_ph1d lg_ph1d 1k
Rlg_ph2    drv_ph2  lg_ph2  1k
Rlg_srch   drv_srch lg_srch 1k
Rlg_d9     drv_d9   lg_d9   1k
Rlg_d8     drv_d8   lg_d8   1k
Rlg_d7     drv_d7   lg_d7   1k
Rlg_d6     drv_d6   lg_d6   1k
Rlg_d5     drv_d5   lg_d5   1k
Rlg_d4     drv_d4   lg_d4   1k
Rlg_d3     drv_d3   lg_d3   1k
Rlg_d2     drv_d2   lg_d2   1k
Rlg_d1     drv_d1   lg_d1   1k
Rlg_d0     drv_d0   lg_d0   1k

* ------------------------------------------------------------------ level shifters
Xls_ph1d   DVDD AVDD 0 lg_ph1d PH1D PH1DB ls_up
Xls_ph2    DVDD AVDD 0 lg_ph2  PH2  PH2B  ls_up
Xls_srch   DVDD AVDD 0 lg_srch SRCH SRCHB ls_up
Xls_d9     DVDD AVDD 0 lg_d9   D9   D9B   ls_up
Xls_d8     DVDD AVDD 0 lg_d8   D8   D8B   ls_up
Xls_d7     DVDD AVDD 0 lg_d7   D7   D7B   ls_up
Xls_d6     DVDD AVDD 0 lg_d6   D6   D6B   ls_up
Xls_d5     DVDD AVDD 0 lg_d5   D5   D5B   ls_up
Xls_d4     DVDD AVDD 0 lg_d4   D4   D4B   ls_up
Xls_d3     DVDD AVDD 0 lg_d3   D3   D3B   ls_up
Xls_d2     DVDD AVDD 0 lg_d2   D2   D2B   ls_up
Xls_d1     DVDD AVDD 0 lg_d1   D1   D1B   ls_up
Xls_d0     DVDD AVDD 0 lg_d0   D0   D0B   ls_up

* ------------------------------------------------------------------ DECC
Xdac       VEXC 0 TAP VREF VREF1 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+          D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B AVDD decc_dac
Xdecc_sw   INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD 0 decc_sw

* ------------------------------------------------------------------ CSA inputs
* The CSA in reset holds each input at VOCM (gm of about 66 uS). The sensor
* and cancel capacitors go to driven plates, so they load the input as to
* ground.
VVOCM      vocm 0 {vdd/2}
RINP       vocm INP 15k     ; 1/gm of the CSA input pair in reset
RINN       vocm INN 15k     ; as RINP
CINP       INP 0 5p         ; pad 3 pF, sensor 1 pF, cancel capacitor 1 pF
CINN       INN 0 5p         ; as CINP

.control
set wr_vecnames
set wr_singlescale
save v(tap) v(vref1) v(vexc) v(dvdd) v(drv_d9) v(drv_d8) v(drv_d7) v(drv_d6) v(drv_d5) v(drv_d4) v(drv_d3) v(drv_d2) v(drv_d1) v(drv_d0)
tran 1n 10.5u 0 10n
echo "count end at 10.5e-6"
rusage time traniter tranpoints
wrdata tap.txt v(tap) v(vref1) v(vexc) v(dvdd) v(drv_d9) v(drv_d8) v(drv_d7) v(drv_d6) v(drv_d5) v(drv_d4) v(drv_d3) v(drv_d2) v(drv_d1) v(drv_d0)
.endc
.end
