CSA differential and common-mode loop gain in the reset and transfer phases
* ---------------------------------------------------------------------------
* csa_loop.sp              CSA loop gain, both phases, both gain codes
* ---------------------------------------------------------------------------

.include tb/mems.sp

* ------------------------------------------------------------------ harness
* The differential loop is broken at the OTA gates, where 1 GH keeps the DC
* path and 1 uF injects. Only the pair's own gate capacitance leaves the summing
* node. The CMFB loop closes inside csa_ota, so it is read at the sink drains
* (xota.dp, xota.dn) by Blackman's rule, T = Z(CMFB held) / Z - 1. These nets
* and xota.cmfb must keep their labels in the drawn OTA.
* The inductors, the 1 uF caps and BCM are measurement elements of the bench.
* With 1 F caps the eight copies in one matrix gave a ragged loop gain on the
* extracted core (51.7 deg at ss_cold against 90 deg for one copy alone), so
* the caps stay at 1 uF, still a short next to the gates above 1 Hz.
.subckt harness AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI HOLD PGP PGN VOCM cw=6.4u

* DC supply, since .ac has no ramp
Rdd   AVDDS AVDD 1

* bias and CSA leaves
Xbias AVDD VSS IBN IBNP VOCM bias
XLP   IBNP IBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1       ; PGA OTA master
Xota  AVDD VSS GP GN OUTP OUTN VOCM IBN P1 P1B P2 P2B csa_ota
Xfb   SUMP SUMN OUTP OUTN PMB P1A P1AB AVDD VSS csa_fb

* phases through the driving buffer's 1 kohm
R1    PH1A  P1A  1k
R2    PH1AB P1AB 1k
R3    PH1   P1   1k
R4    PH1B  P1B  1k
R5    PH2   P2   1k
R6    PH2B  P2B  1k

* sensor and pads, PM and PMB held by exc_drv (about 1 kohm)
Xs    PM SUMP SUMN DCS VSS mems cmis=20f
Vdcs  DCS VSS 0
Rpm   PM  VSS 1k
Rpmb  PMB VSS 1k

* DECC storage halves, far plates on the string (about 1 kohm)
* The pair is retyped at decc_sw's size. An instance of decc_sw leaves one
* NAND node between two off switches, which lost the operating point at
* ss_hot, and rshunt on every node spoils the gain-code-0 loop at ff_hot.
XCD1  SUMP FAR cap_cmim w=9.16u l=9.16u
XCD2  SUMN FAR cap_cmim w=9.16u l=9.16u
Rfar  FAR VREF 1k
Vref  VREF VSS 1.25

* PGA input: Cin from each output to the PGA summing node
XCIP  OUTP PGP cap_cmim w={cw} l={cw}
XCIN  OUTN PGN cap_cmim w={cw} l={cw}

* loop break at the gates
LBP   SUMP GP 1G
LBN   SUMN GN 1G
CBP   INJP GP 1u
CBN   INJN GN 1u

* DC path across Cf for the transfer phase, as left by the reset
LFP   SUMP OUTN 1G
LFN   SUMN OUTP 1G

* CMFB node DC as the SC loop leaves it, Vcmfb - Vcm = V(IBN) - VOCM
BCM   CMR VSS V = (v(OUTP) + v(OUTN))/2 - v(VOCM) + v(IBN)
LCM   CMR xota.cmfb 1G

* CM injection into the sink drains, and the hold used for Z0
RIP   CMI xota.dp 1G
RIN   CMI xota.dn 1G
CH    xota.cmfb HOLD 1u
.ends harness

* ------------------------------------------------------------------ supplies and phases
Vdd   AVDDS 0 {vdd}
Vgnd  VSS   0 0
Vph1a PH1A  0 {vdd}
Vph1ab PH1AB 0 0
Vph1  PH1   0 {vdd}
Vph1b PH1B  0 0
Vph2  PH2   0 0
Vph2b PH2B  0 {vdd}
Vip   INJP  0 dc 0 ac 0.5
Vin   INJN  0 dc 0 ac 0.5 180
Vcmi  CMI   0 dc 0 ac 0

* ------------------------------------------------------------------ loads
* Gain code 0 (Cin 62 fF) and 31 (496 fF). The PGA is not built yet: its
* summing node is either its OTA gate alone (30 fF, open PGA loop) or held by
* its closed loop (VOCM). Both are run and the worst margin is kept.
X0S   AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI H0S  G0SP  G0SN  VOCM0S  harness cw=6.38u
X31S  AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI H31S G31SP G31SN VOCM31S harness cw=18.13u
X0V   AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI H0V  VOCM0V VOCM0V VOCM0V harness cw=6.38u
X31V  AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI H31V VOCM31V VOCM31V VOCM31V harness cw=18.13u

XG1   G0SP  VSS cparasitic c=30f
XG2   G0SN  VSS cparasitic c=30f
XG3   G31SP VSS cparasitic c=30f
XG4   G31SN VSS cparasitic c=30f
LG1   G0SP  VOCM0S  1G
LG2   G0SN  VOCM0S  1G
LG3   G31SP VOCM31S 1G
LG4   G31SN VOCM31S 1G

* HOLD nodes of the free copies only need a DC path
RH0S  H0S  VSS 1e15
RH31S H31S VSS 1e15
RH0V  H0V  VSS 1e15
RH31V H31V VSS 1e15

* copies with the CMFB node held, for Z0
XQ0S  AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI VSS Q0SP  Q0SN  VOCMQ0S  harness cw=6.38u
XQ31S AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI VSS Q31SP Q31SN VOCMQ31S harness cw=18.13u
XQ0V  AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI VSS VOCMQ0V VOCMQ0V VOCMQ0V harness cw=6.38u
XQ31V AVDDS VSS PH1A PH1AB PH1 PH1B PH2 PH2B INJP INJN CMI VSS VOCMQ31V VOCMQ31V VOCMQ31V harness cw=18.13u

XG5   Q0SP  VSS cparasitic c=30f
XG6   Q0SN  VSS cparasitic c=30f
XG7   Q31SP VSS cparasitic c=30f
XG8   Q31SN VSS cparasitic c=30f
LG5   Q0SP  VOCMQ0S  1G
LG6   Q0SN  VOCMQ0S  1G
LG7   Q31SP VOCMQ31S 1G
LG8   Q31SN VOCMQ31S 1G

.control
set wr_vecnames
set wr_singlescale
op
let vh = v(avdds)
set supply = "$&vh"
set pm_min = 1000
set cm_min = 1000
set missing = 0
set a0_db = 0

foreach phase 1 2
  * ---------------------------------------------------------------- phase
  if $phase = 1
    set pname = reset
    alter vph1a dc = $supply
    alter vph1ab dc = 0
    alter vph1 dc = $supply
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $supply
  else
    set pname = transfer
    alter vph1a dc = 0
    alter vph1ab dc = $supply
    alter vph1 dc = 0
    alter vph1b dc = $supply
    alter vph2 dc = $supply
    alter vph2b dc = 0
  end

  * ---------------------------------------------------------------- differential
  alter @vip[acmag] = 0.5
  alter @vin[acmag] = 0.5
  alter @vcmi[acmag] = 0
  ac dec 40 1 1g
  foreach load x0s x31s x0v x31v
    let tdm = -(v({$load}.sump) - v({$load}.sumn)) / (v({$load}.gp) - v({$load}.gn))
    let mag = db(tdm)
    let ph = cph(tdm) * 180 / pi
    wrdata csa_loop_{$pname}_{$load}.txt tdm
    let fu = -1
    let phu = 0
    meas ac fu when mag=0 fall=1
    meas ac phu find ph at=fu
    let pm = 180 + phu - 360 * floor((phu + 270) / 360)
    if fu > 0
      if pm < $pm_min
        set pm_min = "$&pm"
      end
    else
      set missing = 1
    end
    let fu_mhz = fu / 1e6
    echo "pm_{$pname}_{$load}_deg = $&pm"
    echo "fu_{$pname}_{$load}_mhz = $&fu_mhz"
  end

  if $phase = 1
    let a0 = db(-(v(x31v.sump) - v(x31v.sumn)) / (v(x31v.gp) - v(x31v.gn)))[0]
    set a0_db = "$&a0"
  end

  * ---------------------------------------------------------------- common mode
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @vcmi[acmag] = 1
  ac dec 40 1 1g
  foreach load 0s 31s 0v 31v
    let zfree = (v(x{$load}.xota.dp) + v(x{$load}.xota.dn)) / 2
    let zhold = (v(xq{$load}.xota.dp) + v(xq{$load}.xota.dn)) / 2
    let tcm = zhold / zfree - 1
    let magc = db(tcm)
    let phc = cph(tcm) * 180 / pi
    let fc = -1
    let phc_u = 0
    meas ac fc when magc=0 fall=1
    meas ac phc_u find phc at=fc
    let cmpm = 180 + phc_u - 360 * floor((phc_u + 270) / 360)
    if fc > 0
      if cmpm < $cm_min
        set cm_min = "$&cmpm"
      end
    else
      set missing = 1
    end
    let fc_mhz = fc / 1e6
    echo "cm_pm_{$pname}_x{$load}_deg = $&cmpm"
    echo "cm_fu_{$pname}_x{$load}_mhz = $&fc_mhz"
  end
end

* ------------------------------------------------------------------ figures
echo "a0_db = $a0_db"
if $missing = 0
  echo "pm_deg = $pm_min"
  echo "cm_pm_deg = $cm_min"
end
.endc

.end
