# C1 array
# cap_c2's array with three inner sites as dummies, in a chevron about the middle
# column, so that every active unit keeps the neighbours that it has in C2.
set cell cap_c1
set dummies {{2 3} {2 5} {3 4}}
source [file join [file dirname [info script]] cap_c2.tcl]
