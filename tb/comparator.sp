Comparator decisions, delay and current at the channel's strobe
* ---------------------------------------------------------------------------
* comparator.sp            comparator decisions, delay and current
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies
VAVDD AVDDS 0     pwl(0 0 10u {vdd})
RAVDD AVDDS AVDD  1
VGND  VSS   0     dc 0

* ------------------------------------------------------------------ strobe
* STB high from tick 30 to 31, from the second period on, when AVDD has settled
VSTB  STBS  VSS   pulse(0 {vdd} 15.5u 2n 2n 248n 8u)
RSTB  STBS  STB   1k

* ------------------------------------------------------------------ inputs
* Differential input in mV, one value a period, changed at tick 17 as the PGA
* output does. Each case decides against the one before it where it can.
.param vcm = {vdd/2}
VDIF  DIF   VSS   pwl(0 0
+ 12.25u 0   12.252u  1m
+ 20.25u  1m 20.252u -1m
+ 28.25u -1m 28.252u 20m
+ 36.25u 20m 36.252u -1m
+ 44.25u -1m 44.252u -20m
+ 52.25u -20m 52.252u 1m
+ 60.25u  1m 60.252u 10m
+ 68.25u 10m 68.252u -10m
+ 76.25u -10m 76.252u 5m
+ 84.25u  5m 84.252u -5m)
EINP  INPS  VSS   vol = 'vcm + 0.5*v(DIF)'
EINN  INNS  VSS   vol = 'vcm - 0.5*v(DIF)'

* PGA output: its drive, about 10 kOhm, and node capacitance (estimate)
RINP  INPS  INP   10k
RINN  INNS  INN   10k
XCIP  INP   VSS   cparasitic c=30f
XCIN  INN   VSS   cparasitic c=30f

* ------------------------------------------------------------------ device
XCMP  AVDD VSS INP INN STB Q QB comparator

* ls_dn input (estimate)
XCQ   Q     VSS   cparasitic c=5f

.control
save v(avdd) v(stb) v(q) v(dif) i(vavdd)
tran 1n 96u

* ------------------------------------------------------------------ decisions
let high = v(avdd)[length(v(avdd))-1]
let half = high/2
let lo10 = 0.1*high
let hi90 = 0.9*high
let errors = 0
let errors_small = 0
let errors_10mv = 0
let errors_5mv = 0
let delay = 0
let prev = -1
set missing = 0

let k = 0
while k < 10
  let tstb = 15.5u + 8u*k
  let tread = tstb + 400n
  meas tran din find v(dif) at=$&tstb
  meas tran qread find v(q) at=$&tread
  let want = din gt 0
  let got = qread gt half
  let wrong = abs(want - got)
  let size = abs(din)
  if size > 15m
    let errors = errors + wrong
  else
    if size < 2m
      let errors = errors + wrong
      let errors_small = errors_small + wrong
    else
      if size > 7m
        let errors_10mv = errors_10mv + wrong
      else
        let errors_5mv = errors_5mv + wrong
      end
    end
  end

  * delay from STB at half AVDD to Q past 90 % of its swing
  if (got <> prev) & (wrong = 0)
    let tend = tstb + 250n
    let tq = -1
    if got = 1
      meas tran tq when v(q)=$&hi90 rise=1 from=$&tstb to=$&tend
    else
      meas tran tq when v(q)=$&lo10 fall=1 from=$&tstb to=$&tend
    end
    meas tran ts when v(stb)=$&half rise=1 from=$&tstb to=$&tend
    if tq > 0
      let d = (tq - ts)*1e9
      if d > delay
        let delay = d
      end
    else
      set missing = 1
    end
  end
  let prev = got
  let k = k + 1
end

* ------------------------------------------------------------------ current
meas tran qavdd integ i(vavdd) from=15u to=95u
let iavg = -qavdd/80u*1e6

echo "cmp_errors = $&errors"
echo "cmp_errors_1mv = $&errors_small"
echo "cmp_errors_5mv = $&errors_5mv"
echo "cmp_errors_10mv = $&errors_10mv"
if $missing = 0
  echo "cmp_delay_ns = $&delay"
end
echo "cmp_i_ua = $&iavg"
.endc

.end
