Leycal level shifters and excitation driver delays

* ---------------------------------------------------------------------------
* ls_up.sp                   level shifter and driver delays
* ---------------------------------------------------------------------------

* Every node gets 1e-12 S to ground. The tree nodes between off switches are
* otherwise held only by leakage, and at ss_cold the ramp's first 0.5 us did
* not finish in 7 min of CPU.
.options rshunt=1e12

* ------------------------------------------------------------------ supplies
VAVDD      avdd_src 0 pwl(0 0 10u {vdd})
RAVDD      avdd_src AVDD 1
VDVDD      dvdd_src 0 pwl(0 0 10u {dvdd})
RDVDD      dvdd_src DVDD 1
VVEXC      vexc_src 0 pwl(0 0 10u 2.5)
RVEXC      vexc_src VEXC 10
CVEXC      VEXC 0 100n

* ------------------------------------------------------------------ up shifter on D0
* The shifter under test drives D0 and D0B of the whole DECC, 256 NMOS and
* 256 PMOS tree gates on each line. Toggling D0 moves the tap between codes
* 512 and 513, where the PMOS half is weakest.
VA         a_src 0 pulse(0 {dvdd} 12u 2n 2n 1u 2u)
RA         a_src a 1k
Xup        DVDD AVDD 0 a d0 d0b ls_up

* Each line runs along the 1024 level-1 switches beside the string, 2.56 mm
* of minimum Metal2 at a 2.5 um unit pitch. At 0.155 fF/um (plate, fringe and
* both neighbours, from the kit's extraction rules) that is 400 fF.
XCD0       d0  0 cparasitic c=400f
XCD0B      d0b 0 cparasitic c=400f

* code lines D9 to D1 held at 512 (D9 high), each through 1 kohm
VHI        hi_src 0 pwl(0 0 10u {vdd})
RD9        hi_src d9  1k
RDB8       hi_src db8 1k
RDB7       hi_src db7 1k
RDB6       hi_src db6 1k
RDB5       hi_src db5 1k
RDB4       hi_src db4 1k
RDB3       hi_src db3 1k
RDB2       hi_src db2 1k
RDB1       hi_src db1 1k
RDB9       db9 0 1k
RD8        d8  0 1k
RD7        d7  0 1k
RD6        d6  0 1k
RD5        d5  0 1k
RD4        d4  0 1k
RD3        d3  0 1k
RD2        d2  0 1k
RD1        d1  0 1k

Xdac       VEXC 0 tap vref vref1 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+          db9 db8 db7 db6 db5 db4 db3 db2 db1 d0b AVDD decc_dac

* ------------------------------------------------------------------ down shifter
* from the comparator, loaded by a logic input
VB         b_src 0 pulse(0 {vdd} 12u 2n 2n 1u 2u)
RB         b_src b 1k
Xdn        AVDD DVDD 0 b z ls_dn
XCZ        z 0 cparasitic c=5f

* ------------------------------------------------------------------ excitation driver
* proof-mass driver from an up shifter, loaded by pad and sensor
Xupe       DVDD AVDD 0 a e eb ls_up
Xexc       VEXC 0 AVDD eb pm exc_drv
XCPM       pm 0 cap_cmim w=57.7u l=57.7u

.control
save v(a) v(d0) v(d0b) v(b) v(z) v(pm) v(avdd) v(dvdd) v(vexc)

* Steps stay below 20 ns. With 100 ns steps the run stopped with "timestep too
* small" at 4.5 us, where the shifter's latch settled in the supply ramp and
* swung the whole D0 bank, before the latch had its power-up state.
tran 1n 14u 11u 20n
rusage time traniter tranpoints

* thresholds from the settled supplies
let last = length(v(avdd)) - 1
let lo = v(dvdd)[last] / 2
let hi = v(avdd)[last] / 2
let ex = v(vexc)[last] / 2
let y10 = v(avdd)[last] * 0.1
let y90 = v(avdd)[last] * 0.9

* delays, 50 % to 50 %
meas tran up_r trig v(a) val=$&lo rise=1 targ v(d0) val=$&hi rise=1
meas tran up_f trig v(a) val=$&lo fall=1 targ v(d0) val=$&hi fall=1
meas tran upb_r trig v(a) val=$&lo fall=1 targ v(d0b) val=$&hi rise=1
meas tran upb_f trig v(a) val=$&lo rise=1 targ v(d0b) val=$&hi fall=1
meas tran dn_r trig v(b) val=$&hi rise=1 targ v(z) val=$&lo rise=1
meas tran dn_f trig v(b) val=$&hi fall=1 targ v(z) val=$&lo fall=1
meas tran ex_r trig v(a) val=$&lo rise=1 targ v(pm) val=$&ex rise=1
meas tran ex_f trig v(a) val=$&lo fall=1 targ v(pm) val=$&ex fall=1

* D0 edges, 10 % to 90 %
meas tran y_rise trig v(d0) val=$&y10 rise=1 targ v(d0) val=$&y90 rise=1
meas tran y_fall trig v(d0) val=$&y90 fall=1 targ v(d0) val=$&y10 fall=1

let ls_up_delay_ns = 1e9 * max(max(up_r, up_f), max(upb_r, upb_f))
let ls_up_edge_ns = 1e9 * max(y_rise, y_fall)
let ls_dn_delay_ns = 1e9 * max(dn_r, dn_f)
let exc_delay_ns = 1e9 * max(ex_r, ex_f)
echo "ls_up_delay_ns = $&ls_up_delay_ns"
echo "ls_up_edge_ns = $&ls_up_edge_ns"
echo "ls_dn_delay_ns = $&ls_dn_delay_ns"
echo "exc_delay_ns = $&exc_delay_ns"
.endc
.end
