bias cell start-up on a fast and a slow supply ramp
* ---------------------------------------------------------------------------
* bias.sp                  bias start-up and output currents
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies
* Two copies of the cell run side by side, one per ramp, from an all-zero state.
Vfast  SF      0  pwl(0 0 10u {vdd})
Rfast  SF      AVDDF 1
Vslow  SS      0  pwl(0 0 1m {vdd})
Rslow  SS      AVDDS 1
Vgnd   VSS     0  0

* ------------------------------------------------------------------ cells
XF  AVDDF VSS CSAF PGAF VOCMF bias
XS  AVDDS VSS CSAS PGAS VOCMS bias

* ------------------------------------------------------------------ loads
* Each output feeds a diode-connected master like the OTA's IBN device.
VMCF  CSAF  CSAFL 0
VMPF  PGAF  PGAFL 0
VMCS  CSAS  CSASL 0
VMPS  PGAS  PGASL 0
XLCF  CSAFL CSAFL VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XLPF  PGAFL PGAFL VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XLCS  CSASL CSASL VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XLPS  PGASL PGASL VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* VOCM carries the CMFB and PGA reset plates, estimated wire load
XCWF  VOCMF VSS cparasitic c=20f
XCWS  VOCMS VSS cparasitic c=20f

.save i(vmcf) i(vmpf) i(vmcs) i(vmps) v(sf) v(avddf) v(vocmf)

.control
tran 20n 1.06m 0 0.2u

* ------------------------------------------------------------------ final values
let last = length(time) - 1
let icf = i(vmcf)
let ipf = i(vmpf)
let ics = i(vmcs)
let ips = i(vmps)
let ibias = v(sf) - v(avddf)
let icf_end = icf[last]
let ipf_end = ipf[last]
let ics_end = ics[last]
let ips_end = ips[last]

* ------------------------------------------------------------------ settling
* Last time each current leaves its 2 % band, counted from its own ramp end.
let ecf = abs(icf / icf_end - 1)
let epf = abs(ipf / ipf_end - 1)
let ecs = abs(ics / ics_end - 1)
let eps = abs(ips / ips_end - 1)
let tcf = -1
let tpf = -1
let tcs = -1
let tps = -1
meas tran tcf when ecf=0.02 cross=last
meas tran tpf when epf=0.02 cross=last
meas tran tcs when ecs=0.02 cross=last
meas tran tps when eps=0.02 cross=last
let start_fast = max(tcf, tpf) - 10u
let start_slow = max(tcs, tps) - 1m
let start = max(max(start_fast, start_slow), 0) * 1e6

* ------------------------------------------------------------------ figures
let ibn_csa_ua = icf_end * 1e6
let ibn_pga_ua = ipf_end * 1e6
let vocm_v = v(vocmf)[last]
let i_bias_ua = ibias[last] * 1e6
echo "ibn_csa_ua = $&ibn_csa_ua"
echo "ibn_pga_ua = $&ibn_pga_ua"
echo "vocm_v = $&vocm_v"
echo "i_bias_ua = $&i_bias_ua"

* A cell that stays off (below half of its 5 uA) gets no start-up time.
let least = min(min(icf_end, ipf_end), min(ics_end, ips_end))
if least > 2.5u
  if tcf > 0
    if tpf > 0
      if tcs > 0
        if tps > 0
          echo "start_us = $&start"
        end
      end
    end
  end
end
.endc

.end
