hp_cp UP and DN current over the control window

* supply and bias
Vdd vdd 0 {vdd}
Vvmid vmid 0 0.85
Vlow low 0 0
Vhigh high 0 {vdd}
* Until hp_bias is netlisted, a 105k res_high_po to vss stands in for its 10 uA ib_cp sink.
Xribu ibup 0 0 sky130_fd_pr__res_high_po W=0.35 L=110
Xribd ibdn 0 0 sky130_fd_pr__res_high_po W=0.35 L=110

* control voltage
* One source sets vctrl for both pumps, each through its own sense source and loop filter.
Vset vset 0 0.85
Vsup vset vctrlup 0
Vsdn vset vctrldn 0

* device under test: UP held on
Xcpup vdd 0 low ibup high low low vmid vctrlup hp_cp
Xlfup vctrlup 0 hp_lf

* device under test: DN held on
Xcpdn vdd 0 low ibdn low high low vmid vctrldn hp_cp
Xlfdn vctrldn 0 hp_lf

* hold: UP held on, vctrl left to the loop filter
Vddh vddh 0 {vdd}
Xribh ibh 0 0 sky130_fd_pr__res_high_po W=0.35 L=110
Xcph vddh 0 low ibh high low high vmid vctrlh hp_cp
Xlfh vctrlh 0 hp_lf

* power-down: ib_cp left open, as hp_bias is powered down with the pump
Vddp vddp 0 {vdd}
Xcpp vddp 0 high ibp high low low vmid vctrlp hp_cp
Xlfp vctrlp 0 hp_lf
* Rleak gives the floating vctrl a DC path for the operating point.
Rleak vctrlp vmid 1e9

* analysis
.control
op
let hold_error_mv = 1000 * (v(vctrlh) - v(vmid))
let pd_current_na = -1e9 * i(vddp)
print hold_error_mv pd_current_na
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
.endc
.end
