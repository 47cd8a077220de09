hp_cp UP and DN current over the control window

* supply and logic levels
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* bias: each pump has its own hp_bias, as in the product, with ib_cp and vmid from it
* The other two sinks go into the diode-connected PMOS of their consumers, and vref_reg drives only gates.
Xbiasup vdd 0 low ibup bufup detup vrefup vmidup hp_bias
Xbiasdn vdd 0 low ibdn bufdn detdn vrefdn vmiddn hp_bias
Xdbufup bufup bufup vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
Xddetup detup detup vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
Xdbufdn bufdn bufdn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
Xddetdn detdn detdn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* control voltage
* One source sets vctrl for both pumps, each through its own sense source and loop filter.
Vset vset 0 0.85
Vsup vset vctrlup 0
Vsdn vset vctrldn 0

* device under test: UP held on
Xcpup vdd 0 low ibup high low low vmidup vctrlup hp_cp
Xlfup vctrlup 0 hp_lf

* device under test: DN held on
Xcpdn vdd 0 low ibdn low high low vmiddn vctrldn hp_cp
Xlfdn vctrldn 0 hp_lf

* hold: UP held on, vctrl left to the loop filter
Vddh vddh 0 {vdd}
Xbiash vddh 0 low ibh bufh deth vrefh vmidh hp_bias
Xdbufh bufh bufh vddh vddh sky130_fd_pr__pfet_01v8 W=2 L=1
Xddeth deth deth vddh vddh sky130_fd_pr__pfet_01v8 W=2 L=1
Xcph vddh 0 low ibh high low high vmidh vctrlh hp_cp
Xlfh vctrlh 0 hp_lf

* power-down: ib_cp left open, as hp_bias is powered down with the pump
Vddp vddp 0 {vdd}
Vpdp pdp 0 {vdd}
Xcpp vddp 0 pdp ibp high low low vmidup vctrlp hp_cp
Xlfp vctrlp 0 hp_lf
* Rleak gives the floating vctrl a DC path for the operating point.
Rleak vctrlp vmidup 1e9

* analysis
.control
op
let hold_error_mv = 1000 * (v(vctrlh) - v(vmidh))
let pd_current_na = -1e9 * i(vddp)
let vmid_v = v(vmidup)
print hold_error_mv pd_current_na vmid_v
dc Vset 0.4 1.3 0.01
let iup = -i(vsup)
let idn = i(vsdn)
let mismatch = 200 * abs(iup - idn) / (iup + idn)
meas dc iup_a find iup at=0.85
meas dc idn_a find idn at=0.85
let iup_ua = 1e6 * iup_a
let idn_ua = 1e6 * idn_a
meas dc mismatch_max_pct max mismatch from=0.5 to=1.1
meas dc mismatch_window_pct max mismatch from=0.4 to=1.3
meas dc iup_min_a min iup from=0.4 to=1.3
meas dc idn_min_a min idn from=0.4 to=1.3
let iup_min_ua = 1e6 * iup_min_a
let idn_min_ua = 1e6 * idn_min_a
print iup_ua idn_ua mismatch_max_pct mismatch_window_pct iup_min_ua idn_min_ua
print iup idn mismatch > cp_sweep.txt
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
