# OVTAC specification: the values the flow's constraints and checks are judged against (the
# requirements' and issues' limits, each named where it comes from). Scripts read them with
# `spec <key>`; a number here is never retyped elsewhere. Columns: key value unit meaning
set ::SPEC_TABLE {
    rt_margin_min     0    ps "the requirements, Release 3: COUT(i) returns to 0 before SUM(i+1); every stage's margin t(SUM(i+1) falls) - t(COUT(i) falls) after the operands drop must exceed this, at tt and at ss 125 C"
    macro_budget      4.0  ns "the macro's port-to-port latency budget, the set_max_delay of its SDC, is macro_budget + bits x macro_budget_bit at every corner (a self-timed block has no clock; the budget bounds every input-to-output path)"
    macro_budget_bit  1.0  ns "see macro_budget"
    macro_ramp        0.1  ns "the macro's input ramp, 0 to 100 %: its ngspice benches drive it (macro/rt_margin.tcl), and its SDC's set_input_transition is the same ramp in the Liberty's slew thresholds (20-80 %: 0.06 ns), so its Liberty models, block STA and ngspice see one input"
    macro_load        10   fF "on every output of the macro, in its benches and in its SDC (set_load)"
    model_over        10   %  "issue 23: every arc of the macro's Liberty model is never below the ngspice figure of the extracted macro and at most this much above it"
    sta_apart         5    %  "issue 23: block STA (Liberty and SPEF) against ngspice on Magic's R+C extraction of the routed block: never faster, at most this much apart"
    leak_rel          5    %  "issue 48: a leakage figure (each Liberty leakage_power state, cell_leakage_power, a macro's leakage at spacer) is within the larger of this and leak_abs of a simulation at a gmin leak_gmin_drop times lower than its own"
    leak_abs          0.001 nW "issue 48 (1 pW): see leak_rel"
    power_rel         10   %  "issue 49: each Liberty rise_power/fall_power entry within this of the internal energy of its own event, simulated apart from the characterization bench (the event's supply energy from VPWR and VPB less C*V^2/2 of each output it switches, shared by them), or within power_supply_rel of the event's supply energy (per output) where that is larger"
    power_supply_rel  2    %  "issue 49: see power_rel; for an entry near zero, a falling output whose supply energy is nearly its C*V^2/2, where 10 % of the difference is no measure (c2r_2 A->Q fall at ff, 0.67 ns, 39.7 fF: internal 0.0055 pJ simulated, 0.0096 in the Liberty, 1.6 % of the event's 0.2626 pJ)"
    entry_rel         5    %  "issue 52: every timing table of the Liberty (cell_rise, cell_fall, rise_transition, fall_transition), at the point of its tables every input of every cell is simulated at (tests/sweep.tcl), within this of the greatest value of the events its group holds, simulated apart from the characterization bench (tests/arcsim.tcl); the random points' 5 % of tests/resim.tcl, at a grid point where no interpolation adds to it"
    cap_rel           5    %  "issue 52: every input pin's Liberty capacitance within this of the greatest capacitance the pin shows in any side state on either edge at the sweep point (the charge of its own source over the event's window over the supply, tests/arcsim.tcl); the writer's value, the pin's charge in its arc's first state, lies 0.97 to 1.01 of that greatest"
    meas_delay_pct    50   %  "the measurement the Liberty's tables hold and the independent bench takes (tests/arcsim.tcl): a delay from the input's crossing of this fraction of the supply to the output's; the Liberty's input_threshold_pct and output_threshold_pct must say it (tests/libentry.py)"
    meas_slew_lo_pct  20   %  "a transition from this fraction of the supply to meas_slew_hi_pct (the Liberty's slew_lower_threshold_pct, tests/libentry.py)"
    meas_slew_hi_pct  80   %  "see meas_slew_lo_pct (the Liberty's slew_upper_threshold_pct)"
    leak_gmin_drop    1000 x  "issue 48: the leakage must not move by more than leak_rel or leak_abs when the simulator's gmin is lowered this many times"
}
namespace eval spec {}
foreach {k v u d} $::SPEC_TABLE { set ::spec::$k $v }
proc spec {k} {
    if {![info exists ::spec::$k]} { error "specification: no key '$k' in tech/spec.tcl" }
    return [set ::spec::$k]
}
