* ---------------------------------------------------------------------------
* mems.sp                  capacitive MEMS sensor model for benches
* ---------------------------------------------------------------------------
* DCS is a control voltage, 1 V per fF of signal. Each electrode is 1 pF plus
* a charge-conserving part q = dC/2 * v, whose current dq/dt is taken from a
* 1 fF capacitor driven by q (scaled to volts) and copied across the
* electrode. A ddt() source here stopped ngspice with "timestep too small".

.subckt mems PM E1 E2 DCS VSS cmis=20f

* nominal electrodes
C1         PM E1 1p
C2         PM E2 1p

* mismatch and signal, +dC/2 on E1 and -dC/2 on E2
Bq1        q1  VSS V = 1e15 * (cmis + 1f*v(DCS)) / 2 * v(PM, E1)
Cq1        q1  q1s 1f
Vq1        q1s VSS 0
F1         PM  E1  Vq1 1
Bq2        q2  VSS V = -1e15 * (cmis + 1f*v(DCS)) / 2 * v(PM, E2)
Cq2        q2  q2s 1f
Vq2        q2s VSS 0
F2         PM  E2  Vq2 1

* bond-pad parasitics
CPE1       E1 VSS 3p
CPE2       E2 VSS 3p
CPPM       PM VSS 3p

.ends mems
