# Ring templates placed and reserved

# After the power grid (POST_PDN_TCL)
# Place the template cells, mark the template nets special so that the
# routers leave them, and block routing over the templates. The wires
# follow after fill, as the placer's checks count any special wire over a
# cell as a blocked site.
source [file join [file dirname [info script]] template.tcl]
template::reserve
