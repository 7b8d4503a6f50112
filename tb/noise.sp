Leycal noise of the CSA and PGA in the transfer phase at gain code 31

* ---------------------------------------------------------------------------
* noise.sp                   channel .noise, gain and CSA time constant
* ---------------------------------------------------------------------------

.include netlist/csa.sp
.include netlist/pga.sp
.include tb/mems.sp

* ------------------------------------------------------------------ supplies
* DC supplies, because .noise and .ac start from an operating point
VAVDD      AVDDS 0     {vdd}
RAVDD      AVDDS AVDD  1
VGND       VSS   0     0

* ------------------------------------------------------------------ phases
* transfer phase, each through its ls_up buffer's 1 kohm
VPH1A      D1A   0     0
VPH1AB     D1AB  0     {vdd}
VPH1       D1    0     0
VPH1B      D1B   0     {vdd}
VPH2       D2    0     {vdd}
VPH2B      D2B   0     0
RPH1A      D1A   PH1A  1k
RPH1AB     D1AB  PH1AB 1k
RPH1       D1    PH1   1k
RPH1B      D1B   PH1B  1k
RPH2       D2    PH2   1k
RPH2B      D2B   PH2B  1k

* PH1D equals PH1 in both states run here (transfer, and ticks 9 to 15)
RPH1D      D1    PH1D  1k
RPH1DB     D1B   PH1DB 1k

* normal operation, search off
VSRCH      DSR   0     0
VSRCHB     DSRB  0     {vdd}
RSRCH      DSR   SRCH  1k
RSRCHB     DSRB  SRCHB 1k

* gain code 31
VG         DG    0     {vdd}
VGB        DGB   0     0
RG         DG    G     1k
RGB        DGB   GB    1k

* comparator in reset
VSTB       DSTB  0     0
RSTB       DSTB  STB   1k

* ------------------------------------------------------------------ sensor
* PM at VEXC and PMB at VSS, each through the 1 kohm of its exc_drv. The AC
* amplitude is the 2.5 V proof-mass step, PMB in antiphase.
Xs         PM INP INN DCS VSS mems cmis=20f
VDCS       DCS   0     0
VPM        DPM   0     dc 2.5 ac 2.5
VPMB       DPMB  0     dc 0   ac 2.5 180
RPM        DPM   PM    1k
RPMB       DPMB  PMB   1k

* ------------------------------------------------------------------ channel
Xbias      AVDD VSS IBN_CSA IBN_PGA VOCM bias
Xcsa       AVDD VSS INP INN CSA_OUTP CSA_OUTN VOCM IBN_CSA PMB PH1A PH1AB PH1 PH1B PH2 PH2B csa
Xpga       AVDD VSS CSA_OUTP CSA_OUTN PGA_OUTP PGA_OUTN VOCM IBN_PGA PH1 PH1B PH2 PH2B
+          G G G G G GB GB GB GB GB pga
Xcmp       AVDD VSS PGA_OUTP PGA_OUTN STB CMP_Q CMP_QB comparator
XCQ        CMP_Q  VSS cparasitic c=10f                     ; ls_dn input, estimate
XCQB       CMP_QB VSS cparasitic c=10f

* ------------------------------------------------------------------ DECC
* Storage pair and switches at code 512, where TAP equals VREF. In PH2 INP's
* far plate sits on VREF (the string's middle, 52 kohm) and INN's on TAP
* (string and tree, 15 ns with 128 fF). The string resistors are noiseless,
* because the estimate adds the halves' kT/C in post.
Xdecc      INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS decc_sw
VREFS      REFS  0     1.25
VREF1S     REF1S 0     {1.25 + 2.5/1024}
VTAPS      TAPS  0     1.25
RVREF      VREF  REFS  52k  noisy=0
RVREF1     VREF1 REF1S 52k  noisy=0
RTAP       TAP   TAPS  120k noisy=0

* ------------------------------------------------------------------ DC paths
* The switched-capacitor nodes float in this phase. Noiseless 1 GH inductors
* give them the DC that the clocked circuit settles to: each CSA input at the
* output that reset it, each PGA summing node at the output that autozeroed
* it, and each CMFB control node at IBN plus the output common-mode error. They
* resonate near 10 Hz and are open above a few kHz, where CDS starts to pass noise.
LCSAP      INP        CSA_OUTN       1G
LCSAN      INN        CSA_OUTP       1G
LPGAP      xpga.sump  PGA_OUTN       1G
LPGAN      xpga.sumn  PGA_OUTP       1G
BCSACM     CSACM VSS  V = v(IBN_CSA) + (v(CSA_OUTP) + v(CSA_OUTN))/2 - v(VOCM)
LCSACM     CSACM      xcsa.xota.cmfb 1G
BPGACM     PGACM VSS  V = v(IBN_PGA) + (v(PGA_OUTP) + v(PGA_OUTN))/2 - v(VOCM)
LPGACM     PGACM      xpga.xota.cmc  1G

* the comparator's SR latch would settle metastable in the operating point
.nodeset v(CMP_Q)=0 v(CMP_QB)={vdd}

.control
set wr_vecnames
set wr_singlescale
set filetype = ascii

* supply level for the phase changes below
op
let avdd_op = v(AVDDS)
set supply = "$&avdd_op"

* ------------------------------------------------------------------ output noise
* Every source's density at every point goes to the raw file, for the ranking
noise v(PGA_OUTP,PGA_OUTN) vpm dec 20 100 1g 1
setplot noise1
wrdata noise_psd.txt onoise_spectrum
write noise_devices.raw

* ------------------------------------------------------------------ channel gain
* Two runs 10 fF apart, so that only the sensor's dC is left in the difference
save v(CSA_OUTP) v(CSA_OUTN) v(PGA_OUTP) v(PGA_OUTN)
ac dec 20 100 100meg
let pga_base = v(PGA_OUTP) - v(PGA_OUTN)
let csa_base = v(CSA_OUTP) - v(CSA_OUTN)
set base_plot = $curplot
alter vdcs dc = 10
ac dec 20 100 100meg
let pga_v_per_ff = mag(v(PGA_OUTP) - v(PGA_OUTN) - {$base_plot}.pga_base) / 10
let csa_v_per_ff = mag(v(CSA_OUTP) - v(CSA_OUTN) - {$base_plot}.csa_base) / 10
wrdata noise_gain.txt pga_v_per_ff csa_v_per_ff

* ------------------------------------------------------------------ CSA time constant
* After PH1A opens, the CSA settles with PH1 still high, the PGA autozeroing,
* PM at VSS and PMB at VEXC.
alter vph1 dc = $supply
alter vph1b dc = 0
alter vph2 dc = 0
alter vph2b dc = $supply
alter vpm dc = 0
alter vpmb dc = 2.5
ac dec 40 1k 100meg
let csa_v = mag(v(CSA_OUTP) - v(CSA_OUTN))
wrdata noise_tau.txt csa_v
.endc

.end
