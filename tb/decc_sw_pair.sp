Leycal DECC storage pair, capacitance of each half from its far plate

* ---------------------------------------------------------------------------
* decc_sw_pair.sp          DECC storage halves and their match
* ---------------------------------------------------------------------------
* Two copies of the block, one in each phase. The tap carries 1 V of AC on
* 1.25 V and reaches FARP through the PH1D switch in xph1 and FARN through
* the PH2 switch in xph2. Each CSA input is held by a DC source, whose AC
* current gives C = |I| / (2 pi f V). At 100 kHz the switch's RC error is
* below 1 ppm.

* ------------------------------------------------------------------ supplies
VAVDD  AVDD 0 {vdd}
VREF   VREF  0 1.25
VREF1  VREF1 0 1.30
VTAP   TAP   0 dc 1.25 ac 1

* ------------------------------------------------------------------ phases
VHI    HI 0 {vdd}
VLO    LO 0 0

* ------------------------------------------------------------------ blocks
* ports: INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS
Xph1   INP1 INN1 TAP VREF VREF1 LO HI HI LO LO HI AVDD 0 decc_sw
Xph2   INP2 INN2 TAP VREF VREF1 LO HI LO HI HI LO AVDD 0 decc_sw

VINP1  INP1 0 1.25
VINN1  INN1 0 1.25
VINP2  INP2 0 1.25
VINN2  INN2 0 1.25

.control
let fmeas = 100e3
ac lin 1 100k 100k
let c_p_ff = mag(i(vinp1)) / (2 * pi * fmeas) * 1e15
let c_n_ff = mag(i(vinn2)) / (2 * pi * fmeas) * 1e15
let mismatch_pct = 100 * abs(c_p_ff - c_n_ff) / ((c_p_ff + c_n_ff) / 2)
echo "c_p_ff = $&c_p_ff"
echo "c_n_ff = $&c_n_ff"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
