* ---------------------------------------------------------------------------
* channel.sp                 supplies, sensor and channel for system benches
* ---------------------------------------------------------------------------
* The including deck sets cmis, drives every drv_* node at DVDD level and
* reads lg_cmp.

* Every node gets 1e-12 S to ground. Nodes between off switches (tree
* branches, the comparator tail in reset) are otherwise held only by
* subthreshold leakage and stall Newton with "timestep too small".
.options rshunt=1e12

* supplies
VAVDD      avdd_src 0 pwl(0 0 10u {vdd})
RAVDD      avdd_src AVDD 1
VDVDD      dvdd_src 0 pwl(0 0 10u {dvdd})
RDVDD      dvdd_src DVDD 1
VVEXC      vexc_src 0 pwl(0 0 10u 0 12u 2.5)
RVEXC      vexc_src VEXC 10
CVEXC      VEXC 0 100n

* sensor, DCS in volts per fF of signal
Xmems      PM INP INN DCS 0 mems cmis={cmis}

* logic pins, each through the driving cell's resistance
Rlg_ph1a  drv_ph1a  lg_ph1a  1k
Rlg_ph1   drv_ph1   lg_ph1   1k
Rlg_ph1d  drv_ph1d  lg_ph1d  1k
Rlg_ph2   drv_ph2   lg_ph2   1k
Rlg_exc   drv_exc   lg_exc   1k
Rlg_stb   drv_stb   lg_stb   1k
Rlg_srch  drv_srch  lg_srch  1k
Rlg_d9    drv_d9    lg_d9    1k
Rlg_d8    drv_d8    lg_d8    1k
Rlg_d7    drv_d7    lg_d7    1k
Rlg_d6    drv_d6    lg_d6    1k
Rlg_d5    drv_d5    lg_d5    1k
Rlg_d4    drv_d4    lg_d4    1k
Rlg_d3    drv_d3    lg_d3    1k
Rlg_d2    drv_d2    lg_d2    1k
Rlg_d1    drv_d1    lg_d1    1k
Rlg_d0    drv_d0    lg_d0    1k
Rlg_g4    drv_g4    lg_g4    1k
Rlg_g3    drv_g3    lg_g3    1k
Rlg_g2    drv_g2    lg_g2    1k
Rlg_g1    drv_g1    lg_g1    1k
Rlg_g0    drv_g0    lg_g0    1k

* comparator output load, the logic's input pin
Clg_cmp    lg_cmp 0 5f

Xafe       AVDD DVDD 0 VEXC INP INN PM
+          lg_ph1a lg_ph1 lg_ph1d lg_ph2 lg_exc lg_stb lg_srch
+          lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0
+          lg_g4 lg_g3 lg_g2 lg_g1 lg_g0 lg_cmp leycal_afe
