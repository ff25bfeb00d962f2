{# The wake's devices, read by its netlist and its layout #}
{% set wake = sizes.wake %}
{% set logic, detector, driver = wake.logic, wake.detector, wake.driver %}
{# each group: title, transistors (name, kind, drain, gate, source, size), delay (name, sizes, driving net, node) or none #}
{% set groups = [
    ("sp, its complement, and sp delayed", [
        ("pd_inv_n", "nmos", "pd_n", "pd", "vss", logic.nmos),
        ("pd_inv_p", "pmos", "pd_n", "pd", "vdd", logic.pmos),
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
    ("rstp: its node set to vdd while clear, then falling through its resistor from clear", [
        ("switch_p", "pmos", "delay_p", "clear_n", "vdd", wake.rstp.switch),
        ("detector_p_n", "nmos", "trip_p", "delay_p", "vss", detector.nmos),
        ("detector_p_p", "pmos", "trip_p", "delay_p", "vdd", detector.pmos),
        ("held_p_n", "nmos", "held_p", "trip_p", "vss", logic.nmos),
        ("held_p_p", "pmos", "held_p", "trip_p", "vdd", logic.pmos),
        ("keeper_p", "pmos", "trip_p", "held_p", "vdd", wake.keeper),
        ("driver_p_n", "nmos", "rstp", "trip_p", "vss", driver.nmos),
        ("driver_p_p", "pmos", "rstp", "trip_p", "vdd", driver.pmos),
    ], ("p", wake.rstp, "clear", "delay_p")),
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
{# comments that the netlist puts before a transistor #}
{% set notes = {
    "bypass_n": ["While pd is high the bypass holds the delay at sp, so that a change of sp in", "power-down can't stretch the first reset."],
    "keeper_p": ["Each keeper completes its detector's slow rise once the next inverter turns, so that the", "ramp through the trip can't make the line chatter."],
} %}
