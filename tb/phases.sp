* ---------------------------------------------------------------------------
* phases.sp                  CDS phases from bench sources
* ---------------------------------------------------------------------------
* Period p starts at 20 us + 8 us * p, in step with the logic after reset.

Vph1a      drv_ph1a 0 pulse(0 {dvdd} 20.25u 2n 2n 1.998u 8u)
Vph1       drv_ph1  0 pulse(0 {dvdd} 20.25u 2n 2n 3.498u 8u)
Vph1d      drv_ph1d 0 pulse(0 {dvdd} 20.25u 2n 2n 3.748u 8u)
Vph2       drv_ph2  0 pulse(0 {dvdd} 24.25u 2n 2n 3.748u 8u)
Vexc       drv_exc  0 pulse(0 {dvdd} 24.25u 2n 2n 3.998u 8u)
Vstb       drv_stb  0 pulse(0 {dvdd} 27.5u  2n 2n 0.248u 8u)
Vsrch      drv_srch 0 0
