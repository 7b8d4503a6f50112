Leycal level shifters and excitation driver delays

* ---------------------------------------------------------------------------
* ls_up.sp                   level shifter and driver delays
* ---------------------------------------------------------------------------

* supplies
VAVDD      avdd_src 0 pwl(0 0 10u {vdd})
RAVDD      avdd_src AVDD 1
VDVDD      dvdd_src 0 pwl(0 0 10u {dvdd})
RDVDD      dvdd_src DVDD 1
VVEXC      vexc_src 0 pwl(0 0 10u 2.5)
RVEXC      vexc_src VEXC 10
CVEXC      VEXC 0 100n

* up shifter from a logic pin, loaded by a switch gate bank
VA         a_src 0 pulse(0 {dvdd} 12u 2n 2n 1u 2u)
RA         a_src a 1k
Xup        DVDD AVDD 0 a y yb ls_up
XCY        y  0 cap_cmim w=11.5u l=11.5u
XCYB       yb 0 cap_cmim w=11.5u l=11.5u

* down shifter from the comparator, loaded by a logic input
VB         b_src 0 pulse(0 {vdd} 12u 2n 2n 1u 2u)
RB         b_src b 1k
Xdn        AVDD DVDD 0 b z ls_dn
XCZ        z 0 cparasitic c=5f

* proof-mass driver from an up shifter, loaded by pad and sensor
Xupe       DVDD AVDD 0 a e eb ls_up
Xexc       VEXC 0 AVDD eb pm exc_drv
XCPM       pm 0 cap_cmim w=57.7u l=57.7u

.control
save v(a) v(y) v(yb) v(b) v(z) v(e) v(pm) v(avdd) v(dvdd) v(vexc)
tran 1n 16u 11u 10n
let lo = v(dvdd)[length(v(dvdd))-1] / 2
let hi = v(avdd)[length(v(avdd))-1] / 2
let ex = v(vexc)[length(v(vexc))-1] / 2
meas tran up_r trig v(a) val=$&lo rise=1 targ v(y) val=$&hi rise=1
meas tran up_f trig v(a) val=$&lo fall=1 targ v(y) val=$&hi fall=1
meas tran upb_r trig v(a) val=$&lo fall=1 targ v(yb) val=$&hi rise=1
meas tran upb_f trig v(a) val=$&lo rise=1 targ v(yb) val=$&hi fall=1
meas tran dn_r trig v(b) val=$&hi rise=1 targ v(z) val=$&lo rise=1
meas tran dn_f trig v(b) val=$&hi fall=1 targ v(z) val=$&lo fall=1
meas tran ex_r trig v(a) val=$&lo rise=1 targ v(pm) val=$&ex rise=1
meas tran ex_f trig v(a) val=$&lo fall=1 targ v(pm) val=$&ex fall=1
let ls_up_delay_ns = 1e9 * max(max(up_r, up_f), max(upb_r, upb_f))
let ls_dn_delay_ns = 1e9 * max(dn_r, dn_f)
let exc_delay_ns = 1e9 * max(ex_r, ex_f)
echo "ls_up_delay_ns = $&ls_up_delay_ns"
echo "ls_dn_delay_ns = $&ls_dn_delay_ns"
echo "exc_delay_ns = $&exc_delay_ns"
.endc
.end
