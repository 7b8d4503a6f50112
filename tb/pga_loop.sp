* pga_loop: PGA loop gain, differential and common mode, PH1 and PH2 at gain codes 0 and 31
* ---------------------------------------------------------------------------
* pga_loop.sp              PGA loop gain and phase margin
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ test cell
* One PGA with its comparator load, held in one phase at one gain code. The
* differential loop is broken at the OTA outputs by Middlebrook's voltage
* (mode 1) and current (mode 2) injection. Modes 3 and 4 break the CMFB loop
* at its control node CMC: mode 3 injects common-mode current at the outputs
* to read the sense ratio CMC/Vocm, and mode 4 drives CMC through 1 nF to read
* the output's reply. 1 nF forces CMC above 1 kHz, where a farad-sized
* capacitor would swamp the AC matrix's precision.

.subckt pgacell AVDD VSS VOCM params: ph1=1 gon=0 mode=1

* phases and gain code, static through the driving cell's 1 kOhm
VPH1  PH1S  VSS dc {ph1*vdd}
VPH1B PH1BS VSS dc {(1-ph1)*vdd}
VPH2  PH2S  VSS dc {(1-ph1)*vdd}
VPH2B PH2BS VSS dc {ph1*vdd}
RPH1  PH1S  PH1  1k
RPH1B PH1BS PH1B 1k
RPH2  PH2S  PH2  1k
RPH2B PH2BS PH2B 1k
VG    GS    VSS dc {gon*vdd}
VGB   GBS   VSS dc {(1-gon)*vdd}
RG    GS    G    1k
RGB   GBS   GB   1k

* bias cell's PMOS mirror output
IIBN  AVDD  IBN  5u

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
XOTA  AVDD VSS SUMP SUMN OAP OAN VOCM IBN PH1 PH1B PH2 PH2B pga_ota
XSW   VIP VIN SUMP SUMN NWP NWN VOCM PH1 PH1B PH2 PH2B
+     G G G G G GB GB GB GB GB AVDD VSS pga_sw

* comparator in reset, loaded by ls_dn's input (estimate)
RSTB  VSS   STB  1k
XCMP  AVDD VSS NWP NWN STB Q QB comparator
XCQ   Q     VSS  cparasitic c=10f
* 10 kOhm picks one state of the SR latch, whose symmetric operating point stalls the .op
RQ    Q     VSS  10k
XCQB  QB    VSS  cparasitic c=10f

* differential injection
VZP   NWP   OAP  dc 0 ac {0.5*(mode == 1)}
VZN   NWN   OAN  dc 0 ac {0.5*(mode == 1)} 180
IZP   VSS   OAP  dc 0 ac {0.5*(mode == 2)}
IZN   VSS   OAN  dc 0 ac {0.5*(mode == 2)} 180

* common-mode injection
ICP   VSS   OAP  dc 0 ac {0.5*(mode == 3)}
ICN   VSS   OAN  dc 0 ac {0.5*(mode == 3)}

* operating point only: the 1 GH inductors are open at the loop's frequencies.
* CMC takes the SC CMFB's steady state, IBN + Vocm,out - VOCM.
BCM   CMD   VSS  V = v(IBN) + 0.5*(v(OAP) + v(OAN)) - v(VOCM)
LCM   CMD   xota.cmc 1G
.if (ph1 == 0)
* the summing nodes hold what the autozero left on them
LSP   SUMP  NWN  1G
LSN   SUMN  NWP  1G
.endif
.if (mode == 4)
VCF   CFS   VSS  dc 0 ac 1
CCF   CFS   xota.cmc 1n
.endif

.ends pgacell

* ------------------------------------------------------------------ supplies
VAVDD AVDDS 0    dc {vdd}
RAVDD AVDDS AVDD 1
VGND  VSS   0    dc 0

* VOCM stands for the bias cell's divider and its decoupling
VVOCM VOCMS VSS  dc {vdd/2}
RVOCM VOCMS VOCM 100k
CVOCM VOCM  VSS  4p

* ------------------------------------------------------------------ cells
* name: phase (1 = PH1 autozero, 2 = PH2 transfer), gain code, mode
XV1   AVDD VSS VOCM pgacell ph1=1 gon=0 mode=1
XI1   AVDD VSS VOCM pgacell ph1=1 gon=0 mode=2
XV2   AVDD VSS VOCM pgacell ph1=1 gon=1 mode=1
XI2   AVDD VSS VOCM pgacell ph1=1 gon=1 mode=2
XV3   AVDD VSS VOCM pgacell ph1=0 gon=0 mode=1
XI3   AVDD VSS VOCM pgacell ph1=0 gon=0 mode=2
XV4   AVDD VSS VOCM pgacell ph1=0 gon=1 mode=1
XI4   AVDD VSS VOCM pgacell ph1=0 gon=1 mode=2


.control
save all
op

* OTA current without the 5 uA of IBN, and the output common mode
let pga_i = (-i(vavdd)/8 - 5u)*1e6
let ocm_err = ((v(xv3.oap) + v(xv3.oan))/2 - v(vocm))*1e3
echo "pga_i_ua = $&pga_i"
echo "ocm_err_mv = $&ocm_err"

ac dec 20 1 2g

let pm_list = vector(4)
let ugf_list = vector(4)
let a0 = 0
let bad = 0
let k = 0
foreach case 1 2 3 4

  * differential: Middlebrook double injection at the OTA outputs
  let tv = -(v(xv{$case}.oap) - v(xv{$case}.oan)) / (v(xv{$case}.nwp) - v(xv{$case}.nwn))
  let iz = i(v.xi{$case}.vzp) - i(v.xi{$case}.vzn)
  let ti = (1 + iz) / (-iz)
  let t = (tv*ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let ugf = -1
  let phu = 0
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  meas ac phref find tph at=10k
  if ugf < 0
    let bad = 1
  end
  * phase relative to the band where T is large and real, since the 1 GH
  * inductors can start the unwrapped phase at +180
  let pm_list[k] = 180 + phu - 360*floor(phref/360 + 0.5)
  let ugf_list[k] = ugf
  if k = 0
    let a0 = db(tmag[0])
  end

  let k = k + 1
end

print pm_list ugf_list
let pm = vecmin(pm_list)
let ugf_ph1_mhz = ugf_list[0]/1e6
let ugf_ph2_g0_mhz = ugf_list[2]/1e6
let ugf_ph2_g31_mhz = ugf_list[3]/1e6
if bad = 0
  echo "pm_deg = $&pm"
  echo "ugf_ph1_mhz = $&ugf_ph1_mhz"
  echo "ugf_ph2_g0_mhz = $&ugf_ph2_g0_mhz"
  echo "ugf_ph2_g31_mhz = $&ugf_ph2_g31_mhz"
end
echo "a0_db = $&a0"
.endc

.end
