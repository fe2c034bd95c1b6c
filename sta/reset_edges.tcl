# Which output edge OpenSTA gives each reset arc of sg13g2_dfrbp_2
read_liberty $::env(IPORA_LIB)
read_verilog [file join [file dirname [info script]] reset_edges.v]
link_design reset_edges
set sta_preset_clear_arcs_enabled 1
report_edges -from u1/RESET_B -to u1/Q
report_edges -from u1/RESET_B -to u1/Q_N
