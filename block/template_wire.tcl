# Ring templates wired

# After routing and fill (PRE_FINAL_REPORT_TCL)
# Draw the template nets and the guard as special wires, before the flow
# writes 6_final.odb, the DEF and the GDS.
source [file join [file dirname [info script]] template.tcl]
template::wire
