Leycal DECC string nodes at the DC operating point, for the DNL through the tree

* ---------------------------------------------------------------------------
* dnl.sp                     DECC DNL from a DC operating point
* ---------------------------------------------------------------------------
* decc_dac on the nets of netlist/leycal_afe.sp, so that the tree traced there
* maps every code to its string node. The tree carries no DC current, so the
* tap's DC voltage is its node's, and the post reads every string node and
* maps it to its code (python3 -m leycal.post dnl).
*
* The deck writes every node of the operating point to dnl_nodes.txt, which
* takes no list of the 1,024 names. A failed operating point stops the run:
* ngspice's transient fallback is switched off, because it leaves an
* unconverged state that would read as a result.

* bench impedances: AVDD through 1 ohm, VEXC through 10 ohm with 100 nF, one
* ground (VSS through a 0 V source, so that the net keeps its channel name)
VAVDD      avdd_src 0 {vdd}
RAVDD      avdd_src AVDD 1
VVEXC      vexc_src 0 2.5
RVEXC      vexc_src VEXC 10
CVEXC      VEXC 0 100n
VVSS       VSS 0 0

* code 512, the code the logic holds from reset, on AVDD-level lines as the
* level shifters give them, each through 1 kOhm
VD9        drv_d9  0 {vdd}
VD8        drv_d8  0 0
VD7        drv_d7  0 0
VD6        drv_d6  0 0
VD5        drv_d5  0 0
VD4        drv_d4  0 0
VD3        drv_d3  0 0
VD2        drv_d2  0 0
VD1        drv_d1  0 0
VD0        drv_d0  0 0
VD9B       drv_d9b 0 0
VD8B       drv_d8b 0 {vdd}
VD7B       drv_d7b 0 {vdd}
VD6B       drv_d6b 0 {vdd}
VD5B       drv_d5b 0 {vdd}
VD4B       drv_d4b 0 {vdd}
VD3B       drv_d3b 0 {vdd}
VD2B       drv_d2b 0 {vdd}
VD1B       drv_d1b 0 {vdd}
VD0B       drv_d0b 0 {vdd}
RD9        drv_d9  D9  1k
RD8        drv_d8  D8  1k
RD7        drv_d7  D7  1k
RD6        drv_d6  D6  1k
RD5        drv_d5  D5  1k
RD4        drv_d4  D4  1k
RD3        drv_d3  D3  1k
RD2        drv_d2  D2  1k
RD1        drv_d1  D1  1k
RD0        drv_d0  D0  1k
RD9B       drv_d9b D9B 1k
RD8B       drv_d8b D8B 1k
RD7B       drv_d7b D7B 1k
RD6B       drv_d6b D6B 1k
RD5B       drv_d5b D5B 1k
RD4B       drv_d4b D4B 1k
RD3B       drv_d3b D3B 1k
RD2B       drv_d2b D2B 1k
RD1B       drv_d1b D1B 1k
RD0B       drv_d0b D0B 1k

* the DECC as leycal_afe wires it; TAP goes on to decc_sw there, here to nothing
Xdac       VEXC VSS TAP VREF VREF1 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+          D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B AVDD decc_dac

* Newton from the all-zero guess fails here (the tree's off switches and the
* PSP internal nodes), and dynamic gmin stepping takes about 3,500 to 4,000
* iterations (40 to 150 s). Source stepping on KLU converges in 70 to 90 at
* every corner; on SPARSE it stalled at ss_cold. At reltol = 1e-4 the string
* nodes sat up to 6 uV (0.0025 LSB) from the gmin-stepping solution, at 1e-6
* within 31 nV (tt, SPARSE) and 19 nV (ss_cold, KLU against SPARSE).
.options klu reltol=1e-6 vntol=1e-8

.control
* source stepping only; no transient fallback (its step is 0), so a failed
* operating point ends the run with an error
optran 0 0 1 0 1u 0
op
rusage time totiter
set numdgt=10
print all > dnl_nodes.txt
.endc
.end
