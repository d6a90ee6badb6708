# fa_1: side states kept by tclsh apc.tcl char fa_1 -search (typ; every state at the
# middle point, the three slowest at the four table corners). Generated; do not edit.
set states {
    A,S {{B 0 CI 0} {B 1 CI 1} {B 1 CI 0} {B 0 CI 1}}
    B,S {{A 0 CI 0} {A 1 CI 1} {A 1 CI 0} {A 0 CI 1}}
    CI,S {{A 0 B 0} {A 1 B 1} {A 0 B 1} {A 1 B 0}}
    A,CO {{B 1 CI 0} {B 0 CI 1}}
    B,CO {{A 1 CI 0} {A 0 CI 1}}
    CI,CO {{A 1 B 0} {A 0 B 1}}
}
