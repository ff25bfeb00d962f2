{# The wake's devices, read by its netlist and its layout #}
{% set wake = sizes.wake %}
{% set logic, detector, driver = wake.logic, wake.detector, wake.driver %}
{# the comparator's tail is a single finger of the row-bias diode #}
{% set row = sizes.bias.row_diode %}
{% set compare = dict(wake.comparator, tail={"w_um": row.w_um / row.fingers, "l_um": row.l_um, "fingers": 1}) %}
{# each group: title, transistors (name, kind, drain, gate, source, size), delay (name, sizes, driving net, node) or none #}
{% set groups = [
    ("sp, its complement, and sp delayed", [
        ("pd_inv_n", "nmos", "pd_n", "pd", "vss", logic.nmos),
        ("pd_inv_p", "pmos", "pd_n", "pd", "vdd", wake.ramp.feed),
        ("sp_inv_n", "nmos", "sp_n", "sp", "vss", logic.nmos),
        ("sp_inv_p", "pmos", "sp_n", "sp", "vdd", logic.pmos),
        ("sp_buf_n", "nmos", "sp_p", "sp_n", "vss", logic.nmos),
        ("sp_buf_p", "pmos", "sp_p", "sp_n", "vdd", logic.pmos),
        ("late_inv_n", "nmos", "late_n", "delay_sp", "vss", logic.nmos),
        ("late_inv_p", "pmos", "late_n", "delay_sp", "vdd", logic.pmos),
        ("late_buf_n", "nmos", "late", "late_n", "vss", logic.nmos),
        ("late_buf_p", "pmos", "late", "late_n", "vdd", logic.pmos),
        ("bypass_n", "nmos", "delay_sp", "pd", "sp_p", wake.sp.bypass.nmos),
        ("bypass_p", "pmos", "delay_sp", "pd_n", "sp_p", wake.sp.bypass.pmos),
    ], ("sp", wake.sp, "sp_p", "delay_sp")),
    ("clear_n is low while pd is high, and while sp and its delayed copy differ", [
        ("clear_pd_n", "nmos", "clear_n", "pd", "vss", logic.nmos),
        ("clear_rise_n", "nmos", "clear_n", "sp_p", "rise", logic.nmos),
        ("clear_rise_late_n", "nmos", "rise", "late_n", "vss", logic.nmos),
        ("clear_fall_n", "nmos", "clear_n", "sp_n", "fall", logic.nmos),
        ("clear_fall_late_n", "nmos", "fall", "late", "vss", logic.nmos),
        ("clear_pd_p", "pmos", "awake", "pd", "vdd", logic.pmos),
        ("clear_rise_p", "pmos", "steady", "sp_p", "awake", logic.pmos),
        ("clear_rise_late_p", "pmos", "steady", "late_n", "awake", logic.pmos),
        ("clear_fall_p", "pmos", "clear_n", "sp_n", "steady", logic.pmos),
        ("clear_fall_late_p", "pmos", "clear_n", "late", "steady", logic.pmos),
        ("clear_inv_n", "nmos", "clear", "clear_n", "vss", logic.nmos),
        ("clear_inv_p", "pmos", "clear", "clear_n", "vdd", logic.pmos),
    ], none),
    ("rstp: the ramp set to vdd while clear, then run down by the bias cell's copy of iref to the divider's tap", [
        ("switch_p", "pmos", "ramp", "clear_n", "vdd", wake.ramp.switch),
        ("release", "nmos", "ramp", "clear_n", "sink", wake.ramp.release),
        ("tail", "pmos", "compare_tail", "rowbias", "vdd", compare.tail),
        ("pair_tap", "pmos", "mirror", "tap_p", "compare_tail", compare.pair),
        ("pair_ramp", "pmos", "compare_out", "ramp", "compare_tail", compare.pair),
        ("mirror_in", "nmos", "mirror", "mirror", "vss", compare.mirror),
        ("mirror_out", "nmos", "compare_out", "mirror", "vss", compare.mirror),
        ("stage", "nmos", "above", "compare_out", "vss", compare.stage),
        ("load_switch", "pmos", "load_supply", "pd", "vdd", logic.pmos),
        ("above_clamp", "nmos", "above", "pd", "vss", logic.nmos),
        ("level_inv_n", "nmos", "passed", "ramp", "vss", logic.nmos),
        ("level_inv_p", "pmos", "passed", "ramp", "vdd", logic.pmos),
        ("level_buf_n", "nmos", "early", "passed", "vss", logic.nmos),
        ("level_buf_p", "pmos", "early", "passed", "vdd", logic.pmos),
        ("arm_clear_n", "nmos", "armed_n", "clear", "vss", logic.nmos),
        ("arm_keep_n", "nmos", "armed_n", "keep", "vss", logic.nmos),
        ("arm_clear_p", "pmos", "arming", "clear", "vdd", logic.pmos),
        ("arm_keep_p", "pmos", "armed_n", "keep", "arming", logic.pmos),
        ("keep_armed_n", "nmos", "keep", "armed_n", "vss", logic.nmos),
        ("keep_pd_n", "nmos", "keep", "pd", "vss", logic.nmos),
        ("keep_armed_p", "pmos", "keeping", "armed_n", "vdd", logic.pmos),
        ("keep_pd_p", "pmos", "keep", "pd", "keeping", logic.pmos),
        ("fire_clear_n", "nmos", "trip_p", "clear", "vss", logic.nmos),
        ("fire_armed_n", "nmos", "trip_p", "armed_n", "vss", logic.nmos),
        ("fire_above_n", "nmos", "trip_p", "above", "vss", logic.nmos),
        ("fire_early_n", "nmos", "trip_p", "early", "vss", logic.nmos),
        ("fire_clear_p", "pmos", "cleared", "clear", "vdd", logic.pmos),
        ("fire_armed_p", "pmos", "ready", "armed_n", "cleared", logic.pmos),
        ("fire_above_p", "pmos", "firing", "above", "ready", logic.pmos),
        ("fire_early_p", "pmos", "trip_p", "early", "firing", logic.pmos),
        ("held_p_n", "nmos", "held_p", "trip_p", "vss", logic.nmos),
        ("held_p_p", "pmos", "held_p", "trip_p", "vdd", logic.pmos),
        ("driver_p_n", "nmos", "rstp", "trip_p", "vss", driver.nmos),
        ("driver_p_p", "pmos", "rstp", "trip_p", "vdd", driver.pmos),
    ], none),
    ("rstn: its node set to vdd while clear, then falling through its resistor from held_p", [
        ("switch_n", "pmos", "delay_n", "clear_n", "vdd", wake.rstn.switch),
        ("detector_n_n", "nmos", "trip_n", "delay_n", "vss", detector.nmos),
        ("detector_n_p", "pmos", "trip_n", "delay_n", "vdd", detector.pmos),
        ("held_n_n", "nmos", "held_n", "trip_n", "vss", logic.nmos),
        ("held_n_p", "pmos", "held_n", "trip_n", "vdd", logic.pmos),
        ("keeper_n", "pmos", "trip_n", "held_n", "vdd", wake.keeper),
        ("driver_n_n", "nmos", "rstn", "trip_n", "vss", driver.nmos),
        ("driver_n_p", "pmos", "rstn", "trip_n", "vdd", driver.pmos),
    ], ("n", wake.rstn, "held_p", "delay_n")),
] %}
{# under the ramp's plates, one series each: the divider's bars from pd_n to tap_p and from tap_p to vss, and the second stage's load #}
{% set ramp = wake.ramp %}
{% set series = [("upper", ramp.upper, "tap_p", "pd_n"), ("lower", ramp.lower, "tap_p", "vss"), ("load", ramp.load, "above", "load_supply")] %}
{# comments that the netlist puts before a transistor #}
{% set notes = {
    "bypass_n": ["While pd is high the bypass holds the delay at sp, so that a change of sp in", "power-down can't stretch the first reset."],
    "pd_inv_p": ["pd_n feeds the divider, so the divider is off in power-down."],
    "release": ["The copy reaches the ramp only once clear has ended, so that it neither slows the", "preset nor draws on the ramp, held at vdd, in power-down."],
    "load_switch": ["The second stage's load is a resistor rather than a source on rowbias, because its", "swing at the trip, coupled onto rowbias, moved vcm by tens of mV just as rstp fell."],
    "above_clamp": ["above reads low in power-down, where the comparator has no tail current."],
    "level_inv_n": ["early stays high until the ramp has passed about half the supply, well above the", "tap, so that the comparator is running before its output can fire rstp."],
    "arm_clear_n": ["clear arms the firing and pd alone disarms it (armed_n high), so that a release from", "power-down in which clear never came keeps rstp high rather than firing it on a ramp", "that was never set."],
    "keeper_n": ["The keeper completes its detector's slow rise once the next inverter turns, so that the", "ramp through the trip can't make the line chatter."],
} %}
