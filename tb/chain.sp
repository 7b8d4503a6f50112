Leycal whole channel: power-up trim of a 20 fF mismatch on the real logic

* ---------------------------------------------------------------------------
* chain.sp                   whole channel with logic, trim and readout
* ---------------------------------------------------------------------------

.include netlist/csa.sp
.include netlist/pga.sp
.include netlist/leycal_afe.sp
.include tb/mems.sp
.include tb/channel.sp

.param cmis = 20f

* clock, reset and gain pin at DVDD
* The clock starts once the supplies are up, on the same edges as from t = 0.
VCLK       clk_src 0 pulse(0 {dvdd} 12u 2n 2n 123n 250n)
RCLK       clk_src clk_pin 1k
CCLK       clk_pin 0 5f
VRST       rst_src 0 pwl(0 0 20.1u 0 20.102u {dvdd})
RRST       rst_src rst_pin 1k
CRST       rst_pin 0 5f
VGAIN      gain_src 0 pwl(0 0 10u {dvdd})
RGAIN      gain_src gain_pin 1k
CGAIN      gain_pin 0 5f

* logic in Icarus
* Equal bridge thresholds, because a level between them reads as X and an
* X-to-1 step counts as a second clock edge in Verilog.
Aadc       [clk_pin rst_pin lg_cmp gain_pin gain_pin gain_pin gain_pin gain_pin]
+          [dg_clk dg_rst dg_cmp dg_pin4 dg_pin3 dg_pin2 dg_pin1 dg_pin0] logic_in
.model     logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Actrl      [dg_clk dg_rst dg_cmp dg_pin4 dg_pin3 dg_pin2 dg_pin1 dg_pin0]
+          [dg_ph1a dg_ph1 dg_ph1d dg_ph2 dg_exc dg_stb dg_srch dg_done dg_d9 dg_d8 dg_d7 dg_d6 dg_d5 dg_d4 dg_d3 dg_d2 dg_d1 dg_d0 dg_g4 dg_g3 dg_g2 dg_g1 dg_g0] logic
.model     logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/leycal_ctrl_cosim.vvp"]
Adac       [dg_ph1a dg_ph1 dg_ph1d dg_ph2 dg_exc dg_stb dg_srch dg_d9 dg_d8 dg_d7 dg_d6 dg_d5 dg_d4 dg_d3 dg_d2 dg_d1 dg_d0 dg_g4 dg_g3 dg_g2 dg_g1 dg_g0]
+          [drv_ph1a drv_ph1 drv_ph1d drv_ph2 drv_exc drv_stb drv_srch drv_d9 drv_d8 drv_d7 drv_d6 drv_d5 drv_d4 drv_d3 drv_d2 drv_d1 drv_d0 drv_g4 drv_g3 drv_g2 drv_g1 drv_g0] logic_out
.model     logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n

* 1 fF signal step while PH1A holds the inputs in period 18
VDCS       DCS 0 pwl(0 0 165u 0 165.1u 1)

.control
* XSPICE lowers trtol to 1 for the whole circuit once an A device is present;
* xtrtol restores the default of 7 (design notes, run time of the channel).
set xtrtol=7
save v(xafe.pga_outp) v(xafe.pga_outn) i(vavdd) i(vvexc) v(lg_d9) v(lg_d8) v(lg_d7) v(lg_d6)
+ v(lg_d5) v(lg_d4) v(lg_d3) v(lg_d2) v(lg_d1) v(lg_d0) v(lg_srch) v(dvdd)

* cost counts at the end of the ramp, the reset hold, period 6 and the search
stop when time > 12u
tran 10n 172u 0 100n
echo "count ramp at 12e-6"
rusage time traniter tranpoints
compose marks values 20e-6 68e-6 76e-6 156e-6
let index = 0
repeat 4
  let next = marks[index]
  delete all
  stop when time > $&next
  resume
  echo "count mark$&index at $&next"
  rusage time traniter tranpoints
  let index = index + 1
end
delete all
resume
echo "count end at 172e-6"
rusage time traniter tranpoints

set wr_vecnames
set wr_singlescale
wrdata chain.txt v(xafe.pga_outp) v(xafe.pga_outn) i(vavdd) i(vvexc) v(lg_d9) v(lg_d8) v(lg_d7)
+ v(lg_d6) v(lg_d5) v(lg_d4) v(lg_d3) v(lg_d2) v(lg_d1) v(lg_d0) v(lg_srch) v(dvdd)
.endc
.end
