# Sign-off timing of the routed ctrl at one corner

# load one corner only
# With both corners in one session the fast corner can borrow the slow one's figures.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# list unconstrained endpoints
check_setup -verbose -unconstrained_endpoints

# report the worst path of the check
set check $::env(FLOW_CHECK)
report_checks -path_delay $check -format full_clock_expanded -digits 3
report_worst_slack -$check -digits 4
report_tns -$check -digits 4
