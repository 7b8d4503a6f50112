Leycal CSA settling after the charge-transfer edge

* ---------------------------------------------------------------------------
* settle.sp                  CSA settling with DECC and PGA
* ---------------------------------------------------------------------------
* Period 3 holds PH2 for 12 us from its edge at 48.25 us. The first run takes
* 60 fF at gain 1, the second 7 fF at gain 8, which keeps the PGA linear so
* that the CSA sees its real load.

.include netlist/csa.sp
.include netlist/pga.sp
.include netlist/leycal_afe.sp
.include tb/mems.sp
.include tb/channel.sp

.param cmis = 0

* phases, three ordinary periods and one long transfer
Vph1a drv_ph1a 0 pwl(0 0 20.250u 0 20.252u {dvdd} 22.250u {dvdd} 22.252u 0 28.250u 0 28.252u {dvdd} 
+ 30.250u {dvdd} 30.252u 0 36.250u 0 36.252u {dvdd} 38.250u {dvdd} 38.252u 0 44.250u 0 
+ 44.252u {dvdd} 46.250u {dvdd} 46.252u 0)
Vph1 drv_ph1 0 pwl(0 0 20.250u 0 20.252u {dvdd} 23.750u {dvdd} 23.752u 0 28.250u 0 28.252u {dvdd} 
+ 31.750u {dvdd} 31.752u 0 36.250u 0 36.252u {dvdd} 39.750u {dvdd} 39.752u 0 44.250u 0 
+ 44.252u {dvdd} 47.750u {dvdd} 47.752u 0)
Vph1d drv_ph1d 0 pwl(0 0 20.250u 0 20.252u {dvdd} 24.000u {dvdd} 24.002u 0 28.250u 0 28.252u {dvdd} 
+ 32.000u {dvdd} 32.002u 0 36.250u 0 36.252u {dvdd} 40.000u {dvdd} 40.002u 0 44.250u 0 
+ 44.252u {dvdd} 48.000u {dvdd} 48.002u 0)
Vph2 drv_ph2 0 pwl(0 0 24.250u 0 24.252u {dvdd} 28.000u {dvdd} 28.002u 0 32.250u 0 32.252u {dvdd} 
+ 36.000u {dvdd} 36.002u 0 40.250u 0 40.252u {dvdd} 44.000u {dvdd} 44.002u 0 48.250u 0 
+ 48.252u {dvdd} 60.250u {dvdd} 60.252u 0)
Vexc drv_exc 0 pwl(0 0 24.250u 0 24.252u {dvdd} 28.250u {dvdd} 28.252u 0 32.250u 0 32.252u {dvdd} 
+ 36.250u {dvdd} 36.252u 0 40.250u 0 40.252u {dvdd} 44.250u {dvdd} 44.252u 0 48.250u 0 
+ 48.252u {dvdd} 60.250u {dvdd} 60.252u 0)
Vstb drv_stb 0 pwl(0 0 27.500u 0 27.502u {dvdd} 27.750u {dvdd} 27.752u 0 35.500u 0 35.502u {dvdd} 
+ 35.750u {dvdd} 35.752u 0 43.500u 0 43.502u {dvdd} 43.750u {dvdd} 43.752u 0)
Vsrch drv_srch 0 0

* DECC at 512, gain code from DC sources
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

* signal in fF
VDCS DCS 0 60

.control
set wr_vecnames
set wr_singlescale
save v(xafe.csa_outp) v(xafe.csa_outn) v(xafe.pga_outp) v(xafe.pga_outn) v(dvdd)
tran 10n 60.2u 40u 50n
wrdata settle_gain1.txt v(xafe.csa_outp) v(xafe.csa_outn) v(xafe.pga_outp) v(xafe.pga_outn)

let high = v(dvdd)[length(v(dvdd))-1]
alter vg4 dc=$&high
alter vg3 dc=$&high
alter vg2 dc=$&high
alter vg1 dc=$&high
alter vg0 dc=$&high
alter vdcs dc=7
tran 10n 60.2u 40u 50n
wrdata settle_gain8.txt v(xafe.csa_outp) v(xafe.csa_outn) v(xafe.pga_outp) v(xafe.pga_outn)
.endc
.end
