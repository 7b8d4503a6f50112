* ---------------------------------------------------------------------------
* comparator.sp            StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------

.subckt comparator AVDD VSS INP INN STB Q QB

* clocked tail and input pair
XMT   TAIL STB  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1  $ clocked tail, short l for speed
XM1   DL   INP  TAIL VSS  sg13_hv_nmos w=16u l=1u   ng=1  $ 16 um^2, about 4 mV offset sigma with the latch pair
XM2   DR   INN  TAIL VSS  sg13_hv_nmos w=16u l=1u   ng=1  $ twin of XM1, matched pair

* regenerative latch
XM3   OL   OR   DL   VSS  sg13_hv_nmos w=4u l=0.45u ng=1  $ wide latch NMOS, lower offset
XM4   OR   OL   DR   VSS  sg13_hv_nmos w=4u l=0.45u ng=1  $ twin of XM3
XM5   OL   OR   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ half of XM3, light output load
XM6   OR   OL   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ twin of XM5

* precharge while STB is low
XM7   OL   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ small precharge, light load on OL
XM8   OR   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ twin of XM7
XM9   DL   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XM7, precharges DL
XM10  DR   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1  $ as XM7, precharges DR

* output buffers
* OL and OR see only these equal inverters, never the latch, whose input
* capacitance follows its state and gave over 10 mV of hysteresis.
XIL   SET  OL   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ small gate load on OL
XILN  SET  OL   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ half of XIL, NMOS mobility
XIR   RST  OR   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ twin of XIL, equal load on OR
XIRN  RST  OR   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ twin of XILN

* NOR SR latch, set when OL falls
XN1P  NQ1  RST  AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ series stack, twice the pull-downs
XN2P  Q    QB   NQ1  AVDD sg13_hv_pmos w=2u l=0.45u ng=1  $ as XN1P, series stack
XN1N  Q    RST  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ NOR pull-down, light load on RST
XN2N  Q    QB   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XN1N
XN3P  NQB1 SET  AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1  $ stronger pull-up, so QB wins and Q starts low at power-up
XN4P  QB   Q    NQB1 AVDD sg13_hv_pmos w=4u l=0.45u ng=1  $ series pair of XN3P
XN3N  QB   SET  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XN1N, light load on SET
XN4N  QB   Q    VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XN1N

* wire loads (estimates)
XCW1  OL   VSS  cparasitic c=2f
XCW2  OR   VSS  cparasitic c=2f
XCW3  SET  VSS  cparasitic c=2f
XCW4  RST  VSS  cparasitic c=2f
XCW5  Q    VSS  cparasitic c=3f
XCW6  QB   VSS  cparasitic c=3f

.ends comparator
