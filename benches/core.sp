MATCID drawn CCO core: P-N frequency mismatch of the pair alone, and its pulling

vvdd vdd 0 {vdd}
xcco vdd 0 vbp vbc vbn vbs inp inn ringp ringn outp outn cco_pair

* bench bias at the levels of the bias cell, from a 10 uA reference
iref vbp 0 10u
xmbp vbp vbp sbp vdd sg13_lv_pmos w=20u l=3u ng=4 m=1
xrbp vdd sbp 0 rppd w=1u l=18.3u m=1 b=0
ibn vdd vbn 9u
xmbn vbn vbn 0 0 sg13_lv_nmos w=24u l=8u ng=4 m=1
ibc vbc 0 4.5u
xmbc vbc vbc vdd vdd sg13_lv_pmos w=0.6u l=0.85u ng=1 m=1
ibs vdd vbs 5u
xmbs vbs vbs sbs 0 sg13_lv_nmos w=3.33u l=0.5u ng=1 m=1
xmbr sbs sbs 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1

* bias decoupling, so that the shared lines do not carry one ring into the other
cbp vbp vdd 5p
cbc vbc vdd 5p
cbn vbn 0 5p
cbs vbs 0 5p

* dac at mid code, five units of 8 uA into each ring node
idacp vdd ringp 40u
idacn vdd ringn 40u

* forced steps, first into ring P alone, then into ring N as well
.param force=0.5u step_p=100n step_n=180n settle=10n
.csparam force=force step_p=step_p step_n=step_n settle=settle
iforcep vdd ringp pwl(0 0 {step_p} 0 {step_p + 1n} {force})
iforcen vdd ringn pwl(0 0 {step_n} 0 {step_n + 1n} {force})

* photodiodes
ipdp inp 0 12u
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 12u
cpdn inn 0 5p
rpdn inn 0 100meg

.ic v(xcco.p2)=0 v(xcco.n2)=0
.option method=gear
.control
save v(outp) v(outn) v(ringp) v(ringn)
tran 10p 255n 0 50p

* 10 whole periods of each tap in three windows, at half its ring node
let level_p = mean(v(ringp)) / 2
let level_n = mean(v(ringn)) / 2
let start_1 = 30n
let start_2 = step_p + settle
let start_3 = step_n + settle

meas tran p_first_1 when v(outp)=$&level_p td=$&start_1 rise=1
meas tran p_last_1 when v(outp)=$&level_p td=$&start_1 rise=11
meas tran n_first_1 when v(outn)=$&level_n td=$&start_1 rise=1
meas tran n_last_1 when v(outn)=$&level_n td=$&start_1 rise=11
meas tran p_first_2 when v(outp)=$&level_p td=$&start_2 rise=1
meas tran p_last_2 when v(outp)=$&level_p td=$&start_2 rise=11
meas tran n_first_2 when v(outn)=$&level_n td=$&start_2 rise=1
meas tran n_last_2 when v(outn)=$&level_n td=$&start_2 rise=11
meas tran p_first_3 when v(outp)=$&level_p td=$&start_3 rise=1
meas tran p_last_3 when v(outp)=$&level_p td=$&start_3 rise=11
meas tran n_first_3 when v(outn)=$&level_n td=$&start_3 rise=1
meas tran n_last_3 when v(outn)=$&level_n td=$&start_3 rise=11

let fp_mhz = 10 / (p_last_1 - p_first_1) / 1e6
let fn_mhz = 10 / (n_last_1 - n_first_1) / 1e6
let fp_forced_mhz = 10 / (p_last_2 - p_first_2) / 1e6
let fn_forced_mhz = 10 / (n_last_2 - n_first_2) / 1e6
let fp_both_mhz = 10 / (p_last_3 - p_first_3) / 1e6
let fn_both_mhz = 10 / (n_last_3 - n_first_3) / 1e6
let mismatch_pct = 200 * (fp_mhz - fn_mhz) / (fp_mhz + fn_mhz)
let mismatch_forced_pct = 200 * (fp_forced_mhz - fn_forced_mhz) / (fp_forced_mhz + fn_forced_mhz)

* gain from the common step, which a pulled or locked pair follows in full
let kcco_mhz_per_ua = (fp_both_mhz + fn_both_mhz - fp_mhz - fn_mhz) / 2 / (force / 1u)
let fp_expected_mhz = fp_mhz + kcco_mhz_per_ua * force / 1u
let mismatch_expected_pct = 200 * (fp_expected_mhz - fn_mhz) / (fp_expected_mhz + fn_mhz)
let step_measured_pct = mismatch_forced_pct - mismatch_pct
let step_expected_pct = mismatch_expected_pct - mismatch_pct
let pull_error = abs(step_measured_pct / step_expected_pct - 1)
print fp_mhz fn_mhz mismatch_pct kcco_mhz_per_ua
print step_expected_pct step_measured_pct pull_error

* a window that runs into the next step, or a step the pair does not follow, fails the run
let windows_ok = (p_last_1 lt step_p) * (n_last_1 lt step_p) * (p_last_2 lt step_n) * (n_last_2 lt step_n)
let check_at = 10n + 1 - windows_ok * (pull_error le 0.2)
meas tran pull_check find v(ringp) at=$&check_at
print pull_check
.endc
.end
