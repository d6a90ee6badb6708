# fa_1: side states and timing groups from tclsh apc.tcl char fa_1 -search (typ; every
# state at the middle point and the four table corners). Generated; do not edit.
# states: those the tables take, each slowest in its group somewhere. groups: each group's
# states, within 5% or 2 ps of one another.
set states {
    A,S {{B 0 CI 0} {B 1 CI 1} {B 0 CI 1} {B 1 CI 0}}
    B,S {{A 0 CI 0} {A 1 CI 1} {A 0 CI 1} {A 1 CI 0}}
    CI,S {{A 0 B 0} {A 1 B 1} {A 0 B 1} {A 1 B 0}}
    A,CO {{B 0 CI 1} {B 1 CI 0}}
    B,CO {{A 1 CI 0} {A 0 CI 1}}
    CI,CO {{A 0 B 1} {A 1 B 0}}
}
set groups {
    A,S {{{B 0 CI 0}} {{B 1 CI 1}} {{B 0 CI 1}} {{B 1 CI 0}}}
    B,S {{{A 0 CI 0}} {{A 1 CI 1}} {{A 0 CI 1}} {{A 1 CI 0}}}
    CI,S {{{A 0 B 0}} {{A 1 B 1}} {{A 0 B 1}} {{A 1 B 0}}}
    A,CO {{{B 0 CI 1}} {{B 1 CI 0}}}
    B,CO {{{A 1 CI 0} {A 0 CI 1}}}
    CI,CO {{{A 0 B 1}} {{A 1 B 0}}}
}
