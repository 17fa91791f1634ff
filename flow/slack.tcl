# one corner a session, so that the tree's latency is that corner's alone
read_liberty $::env(TUSK_LIB)
read_db $::env(TUSK_ODB)
read_spef $::env(TUSK_SPEF)
set ::clock_tree_built 1
source $::env(TUSK_SDC)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
foreach {figure side} {setup max hold min} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-3} {
        error "no constrained $figure path at $::env(TUSK_CORNER)"
    }
    puts "$::env(TUSK_CORNER)_${figure}_slack_ns = [format %.4f [sta::time_sta_ui $slack]]"
}
