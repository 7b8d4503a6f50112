CSA OTA open-loop differential DC gain
* ---------------------------------------------------------------------------
* csa_ota_gain.sp          CSA OTA open-loop DC gain, refresh phase
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies and bias
Vdd    AVDD  0    {vdd}
Vgnd   VSS   0    0
Vocm   VOCM  VSS  {vdd/2}
Ibn    AVDD  IBN  5u

* ------------------------------------------------------------------ phases
* Refresh phase held: the CMFB sense caps load the outputs, the refresh
* caps sit on VOCM and IBN.
Vph1   PH1   VSS  {vdd}
Vph1b  PH1B  VSS  0
Vph2   PH2   VSS  0
Vph2b  PH2B  VSS  {vdd}

* ------------------------------------------------------------------ OTA and loads
Xota   AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B csa_ota

* PGA input caps and Cf on each output
CLP    OUTP  VSS  1p
CLN    OUTN  VSS  1p

* ------------------------------------------------------------------ loop break
* 1 GH closes the DC path from each output to the opposite input and 1 F
* injects, so the operating point is the reset one and .ac reads A0.
LFP    OUTN  INP  1G
LFN    OUTP  INN  1G
CBP    INJP  INP  1
CBN    INJN  INN  1
Vip    INJP  VSS  dc 0 ac 0.5
Vin    INJN  VSS  dc 0 ac 0.5 180

* CMFB node at the DC that the SC loop settles to, Vcmfb - Vcm = V(IBN) - VOCM.
* A 1 GH choke leaves it free in AC, as the caps hold it.
BCM    CMR   VSS  V = (v(OUTP) + v(OUTN))/2 - v(VOCM) + v(IBN)
LCM    CMR   xota.cmfb 1G

.control
op
ac dec 10 1 100
let adm = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a0 = db(adm)[0]
echo "a0_db = $&a0"
.endc

.end
