* ---------------------------------------------------------------------------
* comparator.sp            StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------

.subckt comparator AVDD VSS INP INN STB Q QB

* clocked tail and input pair
XMT   TAIL STB  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XM1   DL   INP  TAIL VSS  sg13_hv_nmos w=16u l=1u   ng=1  $ 16 um^2, about 4 mV offset sigma with the latch pair
XM2   DR   INN  TAIL VSS  sg13_hv_nmos w=16u l=1u   ng=1

* regenerative latch
XM3   OL   OR   DL   VSS  sg13_hv_nmos w=4u l=0.45u ng=1
XM4   OR   OL   DR   VSS  sg13_hv_nmos w=4u l=0.45u ng=1
XM5   OL   OR   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XM6   OR   OL   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1

* precharge while STB is low
XM7   OL   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XM8   OR   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XM9   DL   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XM10  DR   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* output buffers
* OL and OR see only these equal inverters, never the latch, whose input
* capacitance follows its state and gave over 10 mV of hysteresis.
XIL   SET  OL   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XILN  SET  OL   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XIR   RST  OR   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XIRN  RST  OR   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* NOR SR latch, set when OL falls
XN1P  NQ1  RST  AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XN2P  Q    QB   NQ1  AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XN1N  Q    RST  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XN2N  Q    QB   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XN3P  NQB1 SET  AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1  $ stronger pull-up, so QB wins and Q starts low at power-up
XN4P  QB   Q    NQB1 AVDD sg13_hv_pmos w=4u l=0.45u ng=1
XN3N  QB   SET  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XN4N  QB   Q    VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads (estimates)
XCW1  OL   VSS  cparasitic c=2f
XCW2  OR   VSS  cparasitic c=2f
XCW3  SET  VSS  cparasitic c=2f
XCW4  RST  VSS  cparasitic c=2f
XCW5  Q    VSS  cparasitic c=3f
XCW6  QB   VSS  cparasitic c=3f

.ends comparator
