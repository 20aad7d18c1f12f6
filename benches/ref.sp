ptat_ref bench: start-up from a supply ramp, output current into an npn diode and into fixed voltages

.param vdd=1.5
.include circuit/ptat_ref.spice
.option method=gear reltol=1e-4

* main copy into a diode-connected npn
Vdd vdd 0 pwl(0 0 100u {vdd})
Xdut vdd 0 out ptat_ref
Vsense out load 0
Xload load load 0 0 npn13G2 Nx=1

* output resistance copies
Vdd06 vdd06 0 pwl(0 0 100u {vdd})
Xdut06 vdd06 0 out06 ptat_ref
Vout06 out06 0 0.6
Vdd09 vdd09 0 pwl(0 0 100u {vdd})
Xdut09 vdd09 0 out09 ptat_ref
Vout09 out09 0 0.9

.control
set num_threads=1
* settled values are plain sample means over the last 10 us
tran 10n 120u uic
let settled = time ge 110u
let share = mean(settled)
let iref_ua = mean(i(Vsense)*settled)/share*1e6
let idd_ref_ua = -mean(i(Vdd)*settled)/share*1e6
let iref_06_ua = mean(i(Vout06)*settled)/share*1e6
let iref_09_ua = mean(i(Vout09)*settled)/share*1e6
let rout_mohm = 0.3/(iref_06_ua - iref_09_ua)
let vbc_large_mv = mean((v(xdut.base) - v(xdut.gate))*settled)/share*1e3
let vkick_mv = mean(v(xdut.kick)*settled)/share*1e3
let start_us = vecmax(time*(i(Vsense) lt 0.9*iref_ua*1e-6))*1e6

* supply sensitivity, same ramp at both ends of the range
alterparam vdd=1.35
reset
tran 10n 120u uic
let settled = time ge 110u
let iref_low = mean(i(Vsense)*settled)/mean(settled)*1e6
alterparam vdd=1.65
reset
tran 10n 120u uic
let settled = time ge 110u
let iref_high = mean(i(Vsense)*settled)/mean(settled)*1e6
let iref_vdd_pct = 100*(iref_high - tran2.iref_low)/tran1.iref_ua

echo "iref_ua = $&tran1.iref_ua"
echo "idd_ref_ua = $&tran1.idd_ref_ua"
echo "iref_06_ua = $&tran1.iref_06_ua"
echo "iref_09_ua = $&tran1.iref_09_ua"
echo "rout_mohm = $&tran1.rout_mohm"
echo "vbc_large_mv = $&tran1.vbc_large_mv"
echo "vkick_mv = $&tran1.vkick_mv"
echo "start_us = $&tran1.start_us"
echo "iref_1v35_ua = $&tran2.iref_low"
echo "iref_1v65_ua = $&iref_high"
echo "iref_vdd_pct = $&iref_vdd_pct"
.endc
.end
