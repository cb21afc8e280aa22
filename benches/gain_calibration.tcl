# Gain calibration as the logic runs it: the held levels, the clk4 counts and the rule's pick

# CALIBRATION LEVELS
# cal high, so the amplifier holds vctrl through dump. Three operating points give vctrl at kv = 00,
# 01 and 10, each with the amplifier's own offset. The frame brings the supplies (with aux_vss and
# aux_vdd for the kit cells), control is the bench's command for a static control through a kit
# cell, and load is the ring's header on vctrl and vbh.
proc calibration_levels_deck {title frame control load} {
    set controls [list [{*}$control start 0] [{*}$control cal 1]]
    foreach bit {0 1 2 3} {
        lappend controls [{*}$control icp$bit [expr {$bit < 2}]]
    }
    foreach {name value} {up 0 upb 1 dn 0 dnb 1} {
        lappend controls [{*}$control $name $value]
    }
    return "* $title
$frame

* CONTROLS
[join $controls \n]

* LEVEL SELECT
vkv0_in kv0_in 0 {vdd}
xkv0 aux_vss aux_vdd kv0_in kv0 INVx1_ASAP7_75t_R
vkv1_in kv1_in 0 {vdd}
xkv1 aux_vss aux_vdd kv1_in kv1 INVx1_ASAP7_75t_R

* BLOCKS
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
xlpf vcp vctrl vss lpf
$load

.control
op
let vctrl_kv00 = v(vctrl)
let vmid_kv00 = v(vmid)
let vbh_op = v(vbh)
print vctrl_kv00 vmid_kv00 vbh_op
alter vkv0_in 0
op
let vctrl_kv01 = v(vctrl)
let vmid_kv01 = v(vmid)
print vctrl_kv01 vmid_kv01
alter vkv0_in {vdd}
alter vkv1_in 0
op
let vctrl_kv10 = v(vctrl)
let vmid_kv10 = v(vmid)
print vctrl_kv10 vmid_kv10
.endc
.end
"
}

proc calibration_levels {text} {
    set levels [dict create]
    foreach name {vctrl_kv00 vctrl_kv01 vctrl_kv10 vmid_kv00 vmid_kv01 vmid_kv10 vbh_op} {
        dict set levels $name [log_value $text $name]
    }
    return $levels
}

# COUNTS AND CODE
# The counter sees the oscillator over four for 512 reference cycles.
set cal_window 512

proc clk4_count {frequency reference} {
    global cal_window
    return [expr {int(floor($frequency / 4 * $cal_window / $reference))}]
}

# The rule through the model's own function, on the counts at vmid - step, vmid and vmid + step.
# Returns the code, cal_fail and the slope at the predicted lock point in counts.
proc calibration_code {root low mid high divide} {
    global cal_window
    set text [run_python $root -m altone.calibration $low $mid $high $divide]
    if {[log_value $text window] != $cal_window} {
        error "the calibration rule is for a [log_value $text window]-cycle window, the counts for $cal_window"
    }
    return [list [log_value $text icp_code] [log_value $text cal_fail] [log_value $text slope_counts]]
}
