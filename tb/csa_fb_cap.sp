CSA feedback pair, Cf and Ccc of each half with the reset gates off
* ---------------------------------------------------------------------------
* csa_fb_cap.sp            Cf and Ccc of each half, reset off
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ cell
Xfb   INP INN OUTP OUTN PMB PH1A PH1AB AVDD VSS csa_fb

* ------------------------------------------------------------------ sources
* Every pin sits on a DC source at mid-supply, so each capacitance is read as
* the current that one driven pin pushes into one held pin, C = |I| / (2 pi f V).
Vdd   AVDD  0 {vdd}
Vss   VSS   0 0
Vph1a PH1A  0 0
Vph1ab PH1AB 0 {vdd}
Vinp  INP   0 {vdd/2}
Vinn  INN   0 {vdd/2}
Voutp OUTP  0 dc {vdd/2} ac 0
Voutn OUTN  0 dc {vdd/2} ac 0
Vpmb  PMB   0 dc {vdd/2} ac 0

.control
* Each ac run opens a new plot, so every figure is kept in a variable.

* ------------------------------------------------------------------ Cf
alter @voutn[acmag] = 1
ac lin 1 1e5 1e5
let c = abs(i(vinp)) / (2 * pi * 1e5) * 1e15
set cf_p = "$&c"
alter @voutn[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1e5 1e5
let c = abs(i(vinn)) / (2 * pi * 1e5) * 1e15
set cf_n = "$&c"
alter @voutp[acmag] = 0

* ------------------------------------------------------------------ Ccc
alter @vpmb[acmag] = 1
ac lin 1 1e5 1e5
let c = abs(i(vinp)) / (2 * pi * 1e5) * 1e15
set ccc_p = "$&c"
let c = abs(i(vinn)) / (2 * pi * 1e5) * 1e15
set ccc_n = "$&c"

* ------------------------------------------------------------------ figures
let cf_mm = 200 * abs($cf_p - $cf_n) / ($cf_p + $cf_n)
let ccc_mm = 200 * abs($ccc_p - $ccc_n) / ($ccc_p + $ccc_n)
echo "cf_p_ff = $cf_p"
echo "cf_n_ff = $cf_n"
echo "cf_mismatch_pct = $&cf_mm"
echo "ccc_p_ff = $ccc_p"
echo "ccc_n_ff = $ccc_n"
echo "ccc_mismatch_pct = $&ccc_mm"
.endc

.end
