Leycal nonlinearity over +-60 fF at gain 1

* ---------------------------------------------------------------------------
* linearity.sp               CSA, DECC at 512 and PGA at gain 1
* ---------------------------------------------------------------------------
* The signal moves while PH1A holds the inputs, one level a period from
* period 2, and each level is read at tick 29.9 of its period.

.include netlist/csa.sp
.include netlist/pga.sp
.include netlist/leycal_afe.sp
.include tb/mems.sp
.include tb/channel.sp
.include tb/phases.sp

.param cmis = 0

* DECC at 512, gain code 0
Vd9 drv_d9 0 {dvdd}
Vd8 drv_d8 0 0
Vd7 drv_d7 0 0
Vd6 drv_d6 0 0
Vd5 drv_d5 0 0
Vd4 drv_d4 0 0
Vd3 drv_d3 0 0
Vd2 drv_d2 0 0
Vd1 drv_d1 0 0
Vd0 drv_d0 0 0
Vg4 drv_g4 0 0
Vg3 drv_g3 0 0
Vg2 drv_g2 0 0
Vg1 drv_g1 0 0
Vg0 drv_g0 0 0

* signal in fF: -60, -30, 0, 30, 60
VDCS DCS 0 pwl(0 -60 28.90u -60 29.00u -60 36.90u -60 37.00u -60 44.90u -60 45.00u -30 52.90u -30 53.00u 0 60.90u 0 61.00u 30 68.90u 30 69.00u 60)

.control
set wr_vecnames
set wr_singlescale
save v(xafe.pga_outp) v(xafe.pga_outn) v(dcs)
tran 10n 75.8u 30u 100n
wrdata linearity.txt v(xafe.pga_outp) v(xafe.pga_outn) v(dcs)
.endc
.end
