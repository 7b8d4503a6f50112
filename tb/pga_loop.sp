PGA differential and common-mode loop gain in the autozero and transfer phases
* ---------------------------------------------------------------------------
* pga_loop.sp              PGA loop gain and phase margin
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ test cell
* One PGA on its own bias cell, loaded by the comparator. The differential loop
* is broken at the OTA outputs by Middlebrook's voltage (mode 1) and current
* (mode 2) injection. The CMFB loop closes inside pga_ota, so it is read at
* the outputs by Blackman's rule, T = Z(CMC held) / Z - 1, from common-mode
* current into a mode 2 cell and into a mode 3 cell whose CMC is held by 1 F.
* The net xota.cmc must keep its label in the drawn OTA.

.subckt pgacell AVDD VSS PH1S PH1BS PH2S PH2BS GS GBS params: mode=1

* phases and gain code through the driving cell's 1 kOhm
RPH1  PH1S  PH1  1k
RPH1B PH1BS PH1B 1k
RPH2  PH2S  PH2  1k
RPH2B PH2BS PH2B 1k
RG    GS    G    1k
RGB   GBS   GB   1k

* bias cell, with the CSA OTA's master on its other output
XBIAS AVDD  VSS  IBNC IBNB VOCM bias
XMBC  IBNC  IBNC VSS VSS sg13_hv_nmos w=2u l=2u ng=1
VIBN  IBNB  IBN  dc 0

* CSA output: its closed-loop output resistance (about 1/(beta*gm) = 680 kOhm)
* and the CSA output node's own capacitors, Cf to the CSA input (an AC ground
* behind 5.5 pF) and the OTA drains and CMFB sense caps (estimate)
RSP   VOCM  VIP  680k
RSN   VOCM  VIN  680k
XCFP  VIP   VSS  cap_cmim w=9.1u l=9.1u
XCFN  VIN   VSS  cap_cmim w=9.1u l=9.1u
XCWP  VIP   VSS  cparasitic c=30f
XCWN  VIN   VSS  cparasitic c=30f

* PGA, split at the OTA outputs (OA side) and the network side (NW)
VOTA  AVDD  AOTA dc 0
XOTA  AOTA VSS SUMP SUMN OAP OAN VOCM IBN PH1 PH1B PH2 PH2B pga_ota
XSW   VIP VIN SUMP SUMN NWP NWN VOCM PH1 PH1B PH2 PH2B
+     G G G G G GB GB GB GB GB AVDD VSS pga_sw

* comparator in reset, loaded by ls_dn's input (estimate)
RSTB  VSS   STB  1k
XCMP  AVDD VSS NWP NWN STB Q QB comparator
XCQ   Q     VSS  cparasitic c=5f
* 10 kOhm picks one state of the SR latch, whose symmetric operating point stalls the .op
RQ    Q     VSS  10k

* loop break and injection
VZP   NWP   OAP  dc 0 ac {0.5*(mode == 1)}
VZN   NWN   OAN  dc 0 ac {0.5*(mode == 1)} 180
IZP   VSS   OAP  dc 0 ac {0.5*(mode >= 2)}
IZN   VSS   OAN  dc 0 ac {0.5*(mode >= 2)} {180*(mode == 2)}

* operating point only: the 1 GH inductors are open at the loop's frequencies.
* CMC takes the SC CMFB's steady state, IBN + Vocm,out - VOCM, and in PH2 the
* summing nodes hold what the autozero left on them. In PH1 LSP and LSN sit
* across the closed autozero switches.
BCM   CMD   VSS  V = v(IBN) + 0.5*(v(OAP) + v(OAN)) - v(VOCM)
LCM   CMD   xota.cmc 1G
LSP   SUMP  NWN  1G
LSN   SUMN  NWP  1G
.if (mode == 3)
CCH   xota.cmc VSS 1
.endif

.ends pgacell

* ------------------------------------------------------------------ supplies
VAVDD AVDDS 0     dc {vdd}
RAVDD AVDDS AVDD  1
VGND  VSS   0     dc 0

* ------------------------------------------------------------------ phases and gain
* set for each case in the control section
VPH1  PH1S  VSS   dc {vdd}
VPH1B PH1BS VSS   dc 0
VPH2  PH2S  VSS   dc 0
VPH2B PH2BS VSS   dc {vdd}
VG    GS    VSS   dc 0
VGB   GBS   VSS   dc {vdd}

* ------------------------------------------------------------------ cells
* The four cases run one after another on these three cells, because twelve
* cells in one .op stalled in gmin stepping at ss_cold.
XV    AVDD VSS PH1S PH1BS PH2S PH2BS GS GBS pgacell mode=1
XI    AVDD VSS PH1S PH1BS PH2S PH2BS GS GBS pgacell mode=2
XH    AVDD VSS PH1S PH1BS PH2S PH2BS GS GBS pgacell mode=3

.control
set wr_vecnames
set wr_singlescale
save all
op
let vh = v(avdds)
set supply = "$&vh"
set pm_min = 1000
set cm_min = 1000
set ugf_min = 1e12
set cmf_min = 1e12
set missing = 0

* ------------------------------------------------------------------ cases
* PH1 autozero and PH2 transfer, gain codes 0 and 31
foreach phase 1 2
  if $phase = 1
    alter vph1 dc = $supply
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $supply
  else
    alter vph1 dc = 0
    alter vph1b dc = $supply
    alter vph2 dc = $supply
    alter vph2b dc = 0
  end
  foreach code 0 31
    if $code = 0
      alter vg dc = 0
      alter vgb dc = $supply
    else
      alter vg dc = $supply
      alter vgb dc = 0
    end

    * differential: Middlebrook double injection at the OTA outputs
    alter @i.xi.izn[acphase] = 180
    ac dec 20 1 2g
    let tv = -(v(xv.oap) - v(xv.oan)) / (v(xv.nwp) - v(xv.nwn))
    let iz = i(v.xi.vzp) - i(v.xi.vzn)
    let ti = (1 + iz) / (-iz)
    let t = (tv*ti - 1) / (tv + ti + 2)
    wrdata pga_loop_ph{$phase}_g{$code}.txt t
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let ugf = -1
    let phu = 0
    meas ac ugf when tmag=1 fall=last
    meas ac phu find tph at=ugf
    meas ac phref find tph at=10k
    * phase relative to the band where T is large and real, since the 1 GH
    * inductors can start the unwrapped phase at +180
    let pm = 180 + phu - 360*floor(phref/360 + 0.5)
    let ibn = i(v.xv.vibn)[0]*1e6
    if ugf > 0
      if pm < $pm_min
        set pm_min = "$&pm"
      end
      if ugf < $ugf_min
        set ugf_min = "$&ugf"
      end
    else
      set missing = 1
    end
    if ibn < 1
      set missing = 1
    end
    if ($phase = 1) & ($code = 31)
      let a0 = db(tmag[0])
      set a0_db = "$&a0"
    end
    let ugf_mhz = ugf/1e6
    echo "pm_ph{$phase}_g{$code}_deg = $&pm"
    echo "ugf_ph{$phase}_g{$code}_mhz = $&ugf_mhz"

    * common mode: Blackman's rule at the OTA outputs
    alter @i.xi.izn[acphase] = 0
    ac dec 20 1 2g
    let zfree = (v(xi.oap) + v(xi.oan))/2
    let zhold = (v(xh.oap) + v(xh.oan))/2
    let tc = zhold/zfree - 1
    let tcmag = mag(tc)
    let tcph = 180/pi*cph(tc)
    let fc = -1
    let phc = 0
    meas ac fc when tcmag=1 fall=last
    meas ac phc find tcph at=fc
    meas ac phcref find tcph at=10k
    let cmpm = 180 + phc - 360*floor(phcref/360 + 0.5)
    if fc > 0
      if cmpm < $cm_min
        set cm_min = "$&cmpm"
      end
      if fc < $cmf_min
        set cmf_min = "$&fc"
      end
    else
      set missing = 1
    end
    let fc_mhz = fc/1e6
    echo "cm_pm_ph{$phase}_g{$code}_deg = $&cmpm"
    echo "cm_ugf_ph{$phase}_g{$code}_mhz = $&fc_mhz"
  end
end

* ------------------------------------------------------------------ figures
op
let pga_i = i(v.xv.vota)*1e6
let ibn = i(v.xv.vibn)*1e6
let ocm_err = ((v(xv.oap) + v(xv.oan))/2 - v(xv.vocm))*1e3
echo "pga_i_ua = $&pga_i"
echo "ibn_ua = $&ibn"
echo "ocm_err_mv = $&ocm_err"
echo "a0_db = $a0_db"
if $missing = 0
  let ugf_min_mhz = $ugf_min/1e6
  let cmf_min_mhz = $cmf_min/1e6
  echo "pm_deg = $pm_min"
  echo "cm_pm_deg = $cm_min"
  echo "ugf_min_mhz = $&ugf_min_mhz"
  echo "cm_ugf_min_mhz = $&cmf_min_mhz"
end
.endc

.end
