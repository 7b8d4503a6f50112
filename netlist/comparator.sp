* ---------------------------------------------------------------------------
* comparator.sp            StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------

.subckt comparator AVDD VSS INP INN STB Q QB

* clocked tail and input pair
XMT   TAIL STB  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XM1   DL   INP  TAIL VSS  sg13_hv_nmos w=8u l=1u    ng=1  $ 8 um^2 for about 5 mV offset sigma
XM2   DR   INN  TAIL VSS  sg13_hv_nmos w=8u l=1u    ng=1

* regenerative latch
XM3   OL   OR   DL   VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XM4   OR   OL   DR   VSS  sg13_hv_nmos w=2u l=0.45u ng=1
XM5   OL   OR   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XM6   OR   OL   AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1

* precharge while STB is low
XM7   OL   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XM8   OR   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XM9   DL   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XM10  DR   STB  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* NAND SR latch, set by OL low
XN1P  Q    OL   AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XN2P  Q    QB   AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XN1N  Q    OL   NQ   VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XN2N  NQ   QB   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XN3P  QB   OR   AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XN4P  QB   Q    AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XN3N  QB   OR   NQB  VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XN4N  NQB  Q    VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads (estimates)
XCW1  OL   VSS  cparasitic c=2f
XCW2  OR   VSS  cparasitic c=2f
XCW3  Q    VSS  cparasitic c=3f
XCW4  QB   VSS  cparasitic c=3f

.ends comparator
